* ---------------------------------------------------------------------------
* cp_prop.sp  Proportional charge pump with RC filter to vmid
* ---------------------------------------------------------------------------

.subckt cp_prop vdd vss nref up upb dn dnb code0 code1 code2 vmid vprop

* ---------------------------------------------------------------------------
* Code inverses
* ---------------------------------------------------------------------------

Ni0p  code0b code0 vdd  vdd  pmos_lvt l=20n nfin=1   $ static level, minimum
Ni0n  code0b code0 vss  vss  nmos_lvt l=20n nfin=1   $ static level, minimum
Ni1p  code1b code1 vdd  vdd  pmos_lvt l=20n nfin=1   $ static level, minimum
Ni1n  code1b code1 vss  vss  nmos_lvt l=20n nfin=1   $ static level, minimum
Ni2p  code2b code2 vdd  vdd  pmos_lvt l=20n nfin=1   $ static level, minimum
Ni2n  code2b code2 vss  vss  nmos_lvt l=20n nfin=1   $ static level, minimum

* ---------------------------------------------------------------------------
* Bias, 1.25 uA per fin on both sides
* ---------------------------------------------------------------------------

Nb1   pgate  nref  nb1   vss  nmos_lvt l=20n nfin=2   $ one 10 uA unit
Nb2   nb1    nref  vss   vss  nmos_lvt l=20n nfin=2   $ one 10 uA unit
Nb3   pgate  pgate pb3   vdd  pmos_lvt l=20n nfin=8   $ diode, stacked pair
Nb4   pb3    pgate vdd   vdd  pmos_lvt l=20n nfin=8   $ diode, stacked pair
Nb5   ngate  pgate pb5   vdd  pmos_lvt l=20n nfin=8   $ 10 uA copy, stacked pair
Nb6   pb5    pgate vdd   vdd  pmos_lvt l=20n nfin=8   $ 10 uA copy, stacked pair
Nb7   ngate  ngate nb7   vss  nmos_lvt l=20n nfin=8   $ diode, stacked pair
Nb8   nb7    ngate vss   vss  nmos_lvt l=20n nfin=8   $ diode, stacked pair

* ---------------------------------------------------------------------------
* Weight gates, parked at the rail when the bit is clear
* ---------------------------------------------------------------------------

Ng0a  pg0    code0b pgate vdd pmos_lvt l=20n nfin=1  $ pass gate, static
Ng0b  pg0    code0  pgate vss nmos_lvt l=20n nfin=1  $ pass gate, static
Ng0c  pg0    code0  vdd   vdd pmos_lvt l=20n nfin=1  $ park off
Ng1a  pg1    code1b pgate vdd pmos_lvt l=20n nfin=1  $ pass gate, static
Ng1b  pg1    code1  pgate vss nmos_lvt l=20n nfin=1  $ pass gate, static
Ng1c  pg1    code1  vdd   vdd pmos_lvt l=20n nfin=1  $ park off
Ng2a  pg2    code2b pgate vdd pmos_lvt l=20n nfin=1  $ pass gate, static
Ng2b  pg2    code2  pgate vss nmos_lvt l=20n nfin=1  $ pass gate, static
Ng2c  pg2    code2  vdd   vdd pmos_lvt l=20n nfin=1  $ park off

Nh0a  ng0    code0  ngate vss nmos_lvt l=20n nfin=1  $ pass gate, static
Nh0b  ng0    code0b ngate vdd pmos_lvt l=20n nfin=1  $ pass gate, static
Nh0c  ng0    code0b vss   vss nmos_lvt l=20n nfin=1  $ park off
Nh1a  ng1    code1  ngate vss nmos_lvt l=20n nfin=1  $ pass gate, static
Nh1b  ng1    code1b ngate vdd pmos_lvt l=20n nfin=1  $ pass gate, static
Nh1c  ng1    code1b vss   vss nmos_lvt l=20n nfin=1  $ park off
Nh2a  ng2    code2  ngate vss nmos_lvt l=20n nfin=1  $ pass gate, static
Nh2b  ng2    code2b ngate vdd pmos_lvt l=20n nfin=1  $ pass gate, static
Nh2c  ng2    code2b vss   vss nmos_lvt l=20n nfin=1  $ park off

* ---------------------------------------------------------------------------
* Up sources, 6.25 uA per 5 fins
* ---------------------------------------------------------------------------

Nu1   psrc   pgate pu1   vdd  pmos_lvt l=20n nfin=5   $ base weight, stacked pair
Nu2   pu1    pgate vdd   vdd  pmos_lvt l=20n nfin=5   $ base weight, stacked pair
Nu3   psrc   pg0   pu3   vdd  pmos_lvt l=20n nfin=5   $ code0 weight
Nu4   pu3    pgate vdd   vdd  pmos_lvt l=20n nfin=5   $ code0 weight
Nu5   psrc   pg1   pu5   vdd  pmos_lvt l=20n nfin=10  $ code1 weight
Nu6   pu5    pgate vdd   vdd  pmos_lvt l=20n nfin=10  $ code1 weight
Nu7   psrc   pg2   pu7   vdd  pmos_lvt l=20n nfin=20  $ code2 weight
Nu8   pu7    pgate vdd   vdd  pmos_lvt l=20n nfin=20  $ code2 weight

* ---------------------------------------------------------------------------
* Down sinks, 6.25 uA per 5 fins
* ---------------------------------------------------------------------------

Nd1   nsnk   ngate nd1   vss  nmos_lvt l=20n nfin=5   $ base weight, stacked pair
Nd2   nd1    ngate vss   vss  nmos_lvt l=20n nfin=5   $ base weight, stacked pair
Nd3   nsnk   ng0   nd3   vss  nmos_lvt l=20n nfin=5   $ code0 weight
Nd4   nd3    ngate vss   vss  nmos_lvt l=20n nfin=5   $ code0 weight
Nd5   nsnk   ng1   nd5   vss  nmos_lvt l=20n nfin=10  $ code1 weight
Nd6   nd5    ngate vss   vss  nmos_lvt l=20n nfin=10  $ code1 weight
Nd7   nsnk   ng2   nd7   vss  nmos_lvt l=20n nfin=20  $ code2 weight
Nd8   nd7    ngate vss   vss  nmos_lvt l=20n nfin=20  $ code2 weight

* ---------------------------------------------------------------------------
* Steering switches, idle current returns to vmid
* ---------------------------------------------------------------------------

Nsu1  vprop  upb   psrc  vdd  pmos_lvt l=20n nfin=16  $ keeps 50 uA source saturated at 0.7 vdd
Nsu2  vmid   up    psrc  vdd  pmos_lvt l=20n nfin=16  $ matches Nsu1
Nsd1  vprop  dn    nsnk  vss  nmos_lvt l=20n nfin=16  $ keeps 50 uA source saturated at 0.7 vdd
Nsd2  vmid   dnb   nsnk  vss  nmos_lvt l=20n nfin=16  $ matches Nsd1

* ---------------------------------------------------------------------------
* Filter
* ---------------------------------------------------------------------------

Rf    vprop  vmid  {12k*res_scale}
Cf    vprop  vmid  {0.37p*cap_scale}

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw1   code0b vss   {0.15f*wire_scale}
Cw2   code1b vss   {0.15f*wire_scale}
Cw3   code2b vss   {0.15f*wire_scale}
Cw4   pgate  vss   {0.15f*wire_scale}
Cw5   nb1    vss   {0.15f*wire_scale}
Cw6   pb3    vss   {0.15f*wire_scale}
Cw7   pb5    vss   {0.15f*wire_scale}
Cw8   ngate  vss   {0.15f*wire_scale}
Cw9   nb7    vss   {0.15f*wire_scale}
Cw10  pg0    vss   {0.15f*wire_scale}
Cw11  pg1    vss   {0.15f*wire_scale}
Cw12  pg2    vss   {0.15f*wire_scale}
Cw13  ng0    vss   {0.15f*wire_scale}
Cw14  ng1    vss   {0.15f*wire_scale}
Cw15  ng2    vss   {0.15f*wire_scale}
Cw16  psrc   vss   {0.15f*wire_scale}
Cw17  pu1    vss   {0.15f*wire_scale}
Cw18  pu3    vss   {0.15f*wire_scale}
Cw19  pu5    vss   {0.15f*wire_scale}
Cw20  pu7    vss   {0.15f*wire_scale}
Cw21  nsnk   vss   {0.15f*wire_scale}
Cw22  nd1    vss   {0.15f*wire_scale}
Cw23  nd3    vss   {0.15f*wire_scale}
Cw24  nd5    vss   {0.15f*wire_scale}
Cw25  nd7    vss   {0.15f*wire_scale}
Cw26  vprop  vss   {0.15f*wire_scale}
.ends cp_prop
