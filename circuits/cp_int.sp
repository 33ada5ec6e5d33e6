* ---------------------------------------------------------------------------
* cp_int.sp  Integral charge pump with buffered dump node
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Dump buffer, two single-stage followers in parallel
* ---------------------------------------------------------------------------
* The NMOS pair covers the upper part of the lock window and the PMOS pair
* the lower part. Their output currents add on the dump node, so the buffer
* follows vint from 0.3 to 0.7 vdd at the lowest supply.

.subckt cp_int_buffer vdd vss nref pgate inp out

* NMOS half
Nnt1  ntail  nref  nt1   vss  nmos_lvt l=20n nfin=1   $ 5 uA tail, stacked pair
Nnt2  nt1    nref  vss   vss  nmos_lvt l=20n nfin=1   $ 5 uA tail, stacked pair
Nni1  nda    inp   ntail vss  nmos_lvt l=20n nfin=4   $ input pair, weak inversion
Nni2  out    out   ntail vss  nmos_lvt l=20n nfin=4   $ input pair, weak inversion
Nnl1  nda    nda   nl1   vdd  pmos_lvt l=20n nfin=2   $ mirror load, stacked pair
Nnl2  nl1    nda   vdd   vdd  pmos_lvt l=20n nfin=2   $ mirror load, stacked pair
Nnl3  out    nda   nl3   vdd  pmos_lvt l=20n nfin=2   $ mirror load, stacked pair
Nnl4  nl3    nda   vdd   vdd  pmos_lvt l=20n nfin=2   $ mirror load, stacked pair

* PMOS half
Npt1  ptail  pgate pt1   vdd  pmos_lvt l=20n nfin=4   $ tail from the up mirror, stacked
Npt2  pt1    pgate vdd   vdd  pmos_lvt l=20n nfin=4   $ tail from the up mirror, stacked
Npi1  pda    inp   ptail vdd  pmos_lvt l=20n nfin=4   $ input pair, weak inversion
Npi2  out    out   ptail vdd  pmos_lvt l=20n nfin=4   $ input pair, weak inversion
Npl1  pda    pda   pl1   vss  nmos_lvt l=20n nfin=2   $ mirror load, stacked pair
Npl2  pl1    pda   vss   vss  nmos_lvt l=20n nfin=2   $ mirror load, stacked pair
Npl3  out    pda   pl3   vss  nmos_lvt l=20n nfin=2   $ mirror load, stacked pair
Npl4  pl3    pda   vss   vss  nmos_lvt l=20n nfin=2   $ mirror load, stacked pair

* wire loads
Cw1   ntail  vss   {0.15f*wire_scale}
Cw2   nt1    vss   {0.15f*wire_scale}
Cw3   nda    vss   {0.15f*wire_scale}
Cw4   nl1    vss   {0.15f*wire_scale}
Cw5   nl3    vss   {0.15f*wire_scale}
Cw6   ptail  vss   {0.15f*wire_scale}
Cw7   pt1    vss   {0.15f*wire_scale}
Cw8   pda    vss   {0.15f*wire_scale}
Cw9   pl1    vss   {0.15f*wire_scale}
Cw10  pl3    vss   {0.15f*wire_scale}
.ends cp_int_buffer

* ---------------------------------------------------------------------------
* Pump
* ---------------------------------------------------------------------------

.subckt cp_int vdd vss nref up upb dn dnb code0 code1 code2 preset vmid vint

* code inverses
Ni0p  code0b  code0  vdd   vdd  pmos_lvt l=20n nfin=1   $ static level, minimum
Ni0n  code0b  code0  vss   vss  nmos_lvt l=20n nfin=1   $ static level, minimum
Ni1p  code1b  code1  vdd   vdd  pmos_lvt l=20n nfin=1   $ static level, minimum
Ni1n  code1b  code1  vss   vss  nmos_lvt l=20n nfin=1   $ static level, minimum
Ni2p  code2b  code2  vdd   vdd  pmos_lvt l=20n nfin=1   $ static level, minimum
Ni2n  code2b  code2  vss   vss  nmos_lvt l=20n nfin=1   $ static level, minimum
Ni3p  presetb preset vdd   vdd  pmos_lvt l=20n nfin=4   $ drives the preset gates
Ni3n  presetb preset vss   vss  nmos_lvt l=20n nfin=4   $ drives the preset gates

* ---------------------------------------------------------------------------
* Bias, 0.75 uA per fin on both sides
* ---------------------------------------------------------------------------

Nb1   pref    nref   nb1   vss  nmos_lvt l=20n nfin=2   $ one 10 uA unit
Nb2   nb1     nref   vss   vss  nmos_lvt l=20n nfin=2   $ one 10 uA unit
Nb3   pref    pref   pb3   vdd  pmos_lvt l=20n nfin=8   $ diode, 1.25 uA per fin
Nb4   pb3     pref   vdd   vdd  pmos_lvt l=20n nfin=8   $ diode, 1.25 uA per fin
Nb5   ngate   pref   pb5   vdd  pmos_lvt l=20n nfin=3   $ 3.75 uA copy
Nb6   pb5     pref   vdd   vdd  pmos_lvt l=20n nfin=3   $ 3.75 uA copy
Nb7   ngate   ngate  nb7   vss  nmos_lvt l=20n nfin=5   $ diode, four-high stack
Nb8   nb7     ngate  nb8   vss  nmos_lvt l=20n nfin=5   $ diode, four-high stack
Nb9   nb8     ngate  nb9   vss  nmos_lvt l=20n nfin=5   $ diode, four-high stack
Nb10  nb9     ngate  vss   vss  nmos_lvt l=20n nfin=5   $ diode, four-high stack
Nb11  pgate   ngate  nb11  vss  nmos_lvt l=20n nfin=8   $ 6 uA copy, four-high stack
Nb12  nb11    ngate  nb12  vss  nmos_lvt l=20n nfin=8   $ 6 uA copy, four-high stack
Nb13  nb12    ngate  nb13  vss  nmos_lvt l=20n nfin=8   $ 6 uA copy, four-high stack
Nb14  nb13    ngate  vss   vss  nmos_lvt l=20n nfin=8   $ 6 uA copy, four-high stack
Nb15  pgate   pgate  pb15  vdd  pmos_lvt l=20n nfin=8   $ diode, four-high stack
Nb16  pb15    pgate  pb16  vdd  pmos_lvt l=20n nfin=8   $ diode, four-high stack
Nb17  pb16    pgate  pb17  vdd  pmos_lvt l=20n nfin=8   $ diode, four-high stack
Nb18  pb17    pgate  vdd   vdd  pmos_lvt l=20n nfin=8   $ diode, four-high stack

* ---------------------------------------------------------------------------
* Weight gates, parked at the rail when the bit is clear
* ---------------------------------------------------------------------------

Ng0a  pg0     code0b pgate vdd  pmos_lvt l=20n nfin=1   $ pass gate, static
Ng0b  pg0     code0  pgate vss  nmos_lvt l=20n nfin=1   $ pass gate, static
Ng0c  pg0     code0  vdd   vdd  pmos_lvt l=20n nfin=1   $ park off
Ng1a  pg1     code1b pgate vdd  pmos_lvt l=20n nfin=1   $ pass gate, static
Ng1b  pg1     code1  pgate vss  nmos_lvt l=20n nfin=1   $ pass gate, static
Ng1c  pg1     code1  vdd   vdd  pmos_lvt l=20n nfin=1   $ park off
Ng2a  pg2     code2b pgate vdd  pmos_lvt l=20n nfin=1   $ pass gate, static
Ng2b  pg2     code2  pgate vss  nmos_lvt l=20n nfin=1   $ pass gate, static
Ng2c  pg2     code2  vdd   vdd  pmos_lvt l=20n nfin=1   $ park off

Nh0a  ng0     code0  ngate vss  nmos_lvt l=20n nfin=1   $ pass gate, static
Nh0b  ng0     code0b ngate vdd  pmos_lvt l=20n nfin=1   $ pass gate, static
Nh0c  ng0     code0b vss   vss  nmos_lvt l=20n nfin=1   $ park off
Nh1a  ng1     code1  ngate vss  nmos_lvt l=20n nfin=1   $ pass gate, static
Nh1b  ng1     code1b ngate vdd  pmos_lvt l=20n nfin=1   $ pass gate, static
Nh1c  ng1     code1b vss   vss  nmos_lvt l=20n nfin=1   $ park off
Nh2a  ng2     code2  ngate vss  nmos_lvt l=20n nfin=1   $ pass gate, static
Nh2b  ng2     code2b ngate vdd  pmos_lvt l=20n nfin=1   $ pass gate, static
Nh2c  ng2     code2b vss   vss  nmos_lvt l=20n nfin=1   $ park off

* ---------------------------------------------------------------------------
* Up sources, 0.75 uA per fin, four-high stacks
* ---------------------------------------------------------------------------

Nu1   psrc    pgate  pu1   vdd  pmos_lvt l=20n nfin=1   $ base weight
Nu2   pu1     pgate  pu2   vdd  pmos_lvt l=20n nfin=1   $ base weight
Nu3   pu2     pgate  pu3   vdd  pmos_lvt l=20n nfin=1   $ base weight
Nu4   pu3     pgate  vdd   vdd  pmos_lvt l=20n nfin=1   $ base weight
Nu5   psrc    pg0    pu5   vdd  pmos_lvt l=20n nfin=1   $ code0 weight
Nu6   pu5     pgate  pu6   vdd  pmos_lvt l=20n nfin=1   $ code0 weight
Nu7   pu6     pgate  pu7   vdd  pmos_lvt l=20n nfin=1   $ code0 weight
Nu8   pu7     pgate  vdd   vdd  pmos_lvt l=20n nfin=1   $ code0 weight
Nu9   psrc    pg1    pu9   vdd  pmos_lvt l=20n nfin=2   $ code1 weight
Nu10  pu9     pgate  pu10  vdd  pmos_lvt l=20n nfin=2   $ code1 weight
Nu11  pu10    pgate  pu11  vdd  pmos_lvt l=20n nfin=2   $ code1 weight
Nu12  pu11    pgate  vdd   vdd  pmos_lvt l=20n nfin=2   $ code1 weight
Nu13  psrc    pg2    pu13  vdd  pmos_lvt l=20n nfin=4   $ code2 weight
Nu14  pu13    pgate  pu14  vdd  pmos_lvt l=20n nfin=4   $ code2 weight
Nu15  pu14    pgate  pu15  vdd  pmos_lvt l=20n nfin=4   $ code2 weight
Nu16  pu15    pgate  vdd   vdd  pmos_lvt l=20n nfin=4   $ code2 weight

* ---------------------------------------------------------------------------
* Down sinks, 0.75 uA per fin, four-high stacks
* ---------------------------------------------------------------------------

Nd1   nsnk    ngate  nd1   vss  nmos_lvt l=20n nfin=1   $ base weight
Nd2   nd1     ngate  nd2   vss  nmos_lvt l=20n nfin=1   $ base weight
Nd3   nd2     ngate  nd3   vss  nmos_lvt l=20n nfin=1   $ base weight
Nd4   nd3     ngate  vss   vss  nmos_lvt l=20n nfin=1   $ base weight
Nd5   nsnk    ng0    nd5   vss  nmos_lvt l=20n nfin=1   $ code0 weight
Nd6   nd5     ngate  nd6   vss  nmos_lvt l=20n nfin=1   $ code0 weight
Nd7   nd6     ngate  nd7   vss  nmos_lvt l=20n nfin=1   $ code0 weight
Nd8   nd7     ngate  vss   vss  nmos_lvt l=20n nfin=1   $ code0 weight
Nd9   nsnk    ng1    nd9   vss  nmos_lvt l=20n nfin=2   $ code1 weight
Nd10  nd9     ngate  nd10  vss  nmos_lvt l=20n nfin=2   $ code1 weight
Nd11  nd10    ngate  nd11  vss  nmos_lvt l=20n nfin=2   $ code1 weight
Nd12  nd11    ngate  vss   vss  nmos_lvt l=20n nfin=2   $ code1 weight
Nd13  nsnk    ng2    nd13  vss  nmos_lvt l=20n nfin=4   $ code2 weight
Nd14  nd13    ngate  nd14  vss  nmos_lvt l=20n nfin=4   $ code2 weight
Nd15  nd14    ngate  nd15  vss  nmos_lvt l=20n nfin=4   $ code2 weight
Nd16  nd15    ngate  vss   vss  nmos_lvt l=20n nfin=4   $ code2 weight

* ---------------------------------------------------------------------------
* Steering switches, idle current returns to the dump node
* ---------------------------------------------------------------------------

Nsu1  vint    upb    psrc  vdd  pmos_lvt l=20n nfin=4   $ 20 mV drop at 0.7 vdd, ss
Nsu2  dump    up     psrc  vdd  pmos_lvt l=20n nfin=4   $ matches Nsu1
Nsd1  vint    dn     nsnk  vss  nmos_lvt l=20n nfin=4   $ 20 mV drop at 0.7 vdd, ss
Nsd2  dump    dnb    nsnk  vss  nmos_lvt l=20n nfin=4   $ matches Nsd1

* ---------------------------------------------------------------------------
* Dump node
* ---------------------------------------------------------------------------

* The dump node carries 0.2 pF so that the current left over while one
* switch is on moves it by less than 2 mV.
Xbuf  vdd vss nref pgate vint dump cp_int_buffer
Cd    dump    vss    {0.2p*cap_scale}

* ---------------------------------------------------------------------------
* Integrating capacitor and preset
* ---------------------------------------------------------------------------

Ci    vint    vmid   {7.5p*cap_scale}
Npr1  vint    preset  vmid vss  nmos_lvt l=20n nfin=32  $ 9 pF to 5 mV in 20 ns, ss
Npr2  vint    presetb vmid vdd  pmos_lvt l=20n nfin=32  $ 9 pF to 5 mV in 20 ns, ss

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw1   code0b  vss    {0.15f*wire_scale}
Cw2   code1b  vss    {0.15f*wire_scale}
Cw3   code2b  vss    {0.15f*wire_scale}
Cw4   presetb vss    {0.15f*wire_scale}
Cw5   pref    vss    {0.15f*wire_scale}
Cw6   nb1     vss    {0.15f*wire_scale}
Cw7   pb3     vss    {0.15f*wire_scale}
Cw8   pb5     vss    {0.15f*wire_scale}
Cw9   ngate   vss    {0.15f*wire_scale}
Cw10  nb7     vss    {0.15f*wire_scale}
Cw11  nb8     vss    {0.15f*wire_scale}
Cw12  nb9     vss    {0.15f*wire_scale}
Cw13  nb11    vss    {0.15f*wire_scale}
Cw14  nb12    vss    {0.15f*wire_scale}
Cw15  nb13    vss    {0.15f*wire_scale}
Cw16  pgate   vss    {0.15f*wire_scale}
Cw17  pb15    vss    {0.15f*wire_scale}
Cw18  pb16    vss    {0.15f*wire_scale}
Cw19  pb17    vss    {0.15f*wire_scale}
Cw20  pg0     vss    {0.15f*wire_scale}
Cw21  pg1     vss    {0.15f*wire_scale}
Cw22  pg2     vss    {0.15f*wire_scale}
Cw23  ng0     vss    {0.15f*wire_scale}
Cw24  ng1     vss    {0.15f*wire_scale}
Cw25  ng2     vss    {0.15f*wire_scale}
Cw26  psrc    vss    {0.15f*wire_scale}
Cw27  pu1     vss    {0.15f*wire_scale}
Cw28  pu2     vss    {0.15f*wire_scale}
Cw29  pu3     vss    {0.15f*wire_scale}
Cw30  pu5     vss    {0.15f*wire_scale}
Cw31  pu6     vss    {0.15f*wire_scale}
Cw32  pu7     vss    {0.15f*wire_scale}
Cw33  pu9     vss    {0.15f*wire_scale}
Cw34  pu10    vss    {0.15f*wire_scale}
Cw35  pu11    vss    {0.15f*wire_scale}
Cw36  pu13    vss    {0.15f*wire_scale}
Cw37  pu14    vss    {0.15f*wire_scale}
Cw38  pu15    vss    {0.15f*wire_scale}
Cw39  nsnk    vss    {0.15f*wire_scale}
Cw40  nd1     vss    {0.15f*wire_scale}
Cw41  nd2     vss    {0.15f*wire_scale}
Cw42  nd3     vss    {0.15f*wire_scale}
Cw43  nd5     vss    {0.15f*wire_scale}
Cw44  nd6     vss    {0.15f*wire_scale}
Cw45  nd7     vss    {0.15f*wire_scale}
Cw46  nd9     vss    {0.15f*wire_scale}
Cw47  nd10    vss    {0.15f*wire_scale}
Cw48  nd11    vss    {0.15f*wire_scale}
Cw49  nd13    vss    {0.15f*wire_scale}
Cw50  nd14    vss    {0.15f*wire_scale}
Cw51  nd15    vss    {0.15f*wire_scale}
Cw52  vint    vss    {0.15f*wire_scale}
Cw53  dump    vss    {0.15f*wire_scale}
.ends cp_int
