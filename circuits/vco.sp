* ---------------------------------------------------------------------------
* vco.sp  Five-stage current-starved ring with band bank
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Switched unit current
* ---------------------------------------------------------------------------
.subckt vco_unit vdd vss top enable nbias
Nsw     top  enable mid  vss  nmos_lvt l=20n nfin=2    $ series switch, 0.7 V drive
Nup     mid  nbias  low  vss  nmos_lvt l=20n nfin=2    $ stacked pair, same as the reference unit
Ndown   low  nbias  vss  vss  nmos_lvt l=20n nfin=2    $ stacked pair, same as the reference unit
Cmid    mid  vss {0.15f*wire_scale}
Clow    low  vss {0.15f*wire_scale}
.ends vco_unit

* ---------------------------------------------------------------------------
* Current-starved inverter stage
* ---------------------------------------------------------------------------
.subckt vco_stage vdd vss in out pgate ngate
Npa     vdd  pgate psa  vdd  pmos_lvt l=20n nfin=128  $ stacked starving pair, 2x the pctl diode
Npb     psa  pgate psrc vdd  pmos_lvt l=20n nfin=128  $ stacked starving pair
Npi     out  in    psrc vdd  pmos_lvt l=20n nfin=104  $ switch device, sets node charge
Nni     out  in    nsrc vss  nmos_lvt l=20n nfin=104  $ switch device, sets node charge
Nnb     nsrc ngate nsa  vss  nmos_lvt l=20n nfin=128  $ stacked starving pair, 2x the nctl diode
Nna     nsa  ngate vss  vss  nmos_lvt l=20n nfin=128  $ stacked starving pair
Cpsa    psa  vss {0.15f*wire_scale}
Cpsrc   psrc vss {0.15f*wire_scale}
Cnsrc   nsrc vss {0.15f*wire_scale}
Cnsa    nsa  vss {0.15f*wire_scale}
.ends vco_stage

* ---------------------------------------------------------------------------
* Oscillator
* ---------------------------------------------------------------------------
.subckt vco vdd vss nref settle vprop vint vmid band0 band1 band2 band3 out

* settle inverse
Nsip    settleb settle vdd vdd pmos_lvt l=20n nfin=2   $ logic inverter
Nsin    settleb settle vss vss nmos_lvt l=20n nfin=2   $ logic inverter

* reference low-pass, bypassed while settle is high
Rfilt   nref  nfilt {1.5meg*res_scale}
Cfilt   nfilt vss   {1p*cap_scale}
Nbyn    nref  settle  nfilt vss nmos_lvt l=20n nfin=4  $ bypass, about 20 kohm
Nbyp    nref  settleb nfilt vdd pmos_lvt l=20n nfin=4  $ bypass, about 20 kohm

* band bank, binary weights of repeated units
Xb0u1   vdd vss pctl band0 nfilt vco_unit
Xb1u1   vdd vss pctl band1 nfilt vco_unit
Xb1u2   vdd vss pctl band1 nfilt vco_unit
Xb2u1   vdd vss pctl band2 nfilt vco_unit
Xb2u2   vdd vss pctl band2 nfilt vco_unit
Xb2u3   vdd vss pctl band2 nfilt vco_unit
Xb2u4   vdd vss pctl band2 nfilt vco_unit
Xb3u1   vdd vss pctl band3 nfilt vco_unit
Xb3u2   vdd vss pctl band3 nfilt vco_unit
Xb3u3   vdd vss pctl band3 nfilt vco_unit
Xb3u4   vdd vss pctl band3 nfilt vco_unit
Xb3u5   vdd vss pctl band3 nfilt vco_unit
Xb3u6   vdd vss pctl band3 nfilt vco_unit
Xb3u7   vdd vss pctl band3 nfilt vco_unit
Xb3u8   vdd vss pctl band3 nfilt vco_unit

* tail bias
Xtail   vdd vss ptail vdd nfilt vco_unit
Ntp     ptail ptail vdd  vdd pmos_lvt l=20n nfin=8     $ local diode, 1.25 uA per fin
Ntc     ntail ptail vdd  vdd pmos_lvt l=20n nfin=8     $ unit copy
Ntd     ntail ntail vss  vss nmos_lvt l=20n nfin=40    $ weak inversion, low saturation voltage

* ---------------------------------------------------------------------------
* Integral transconductor
* ---------------------------------------------------------------------------
* Rint carries (vint - vmid)/Rint between two regulated nodes: xa follows
* vint and xb is held at vmid. No device has its gate at vint and its source
* in series with the lock window's headroom, because at 0.665 V and -40 C an
* lvt device needs 0.19 V of Vgs even at 10 nA per fin, which is all that
* 0.30 vdd leaves. xb's sink therefore carries the six-unit base current plus
* the resistor current, and its copy into pctl sets the ring's control current.

* xa follows vint
* Each loop's output node carries 20 fF behind 10 kohm. The zero keeps the
* loop damped with the mirror poles of the follower amplifier, and both
* nodes settle within 1 mV in 0.8 ns after a step of 0.2 vdd.
Nxt     xa    ntail vss  vss nmos_lvt l=20n nfin=160   $ four units, outlasts Rint's 40 uA at ff
Nxo     xa    ga    vdd  vdd pmos_lvt l=20n nfin=24    $ sources 8 to 92 uA, gate stays near vdd-0.3
Rza     ga    gaz   {10k*res_scale}
Cza     gaz   vdd   {20f*cap_scale}

* Both halves of the follower amplifier fold into ga through mirrors, so
* its output level is free of the input's common mode. The NMOS half serves
* the upper part of the lock window and the PMOS half the lower part.
Nant    ant   ntail vss  vss nmos_lvt l=20n nfin=80    $ two units
Nan1    nd1   xa    ant  vss nmos_lvt l=20n nfin=16    $ input, 1.25 uA per fin at balance
Nan2    nd2   vint  ant  vss nmos_lvt l=20n nfin=16    $ input, 1.25 uA per fin at balance
Nanl1   nd1   nd1   vdd  vdd pmos_lvt l=20n nfin=16    $ diode, 1:1 mirrors throughout
Nanl2   nd2   nd2   vdd  vdd pmos_lvt l=20n nfin=16    $ diode
Nanc1   ga    nd1   vdd  vdd pmos_lvt l=20n nfin=16    $ xa side into ga
Nanc2   nm2   nd2   vdd  vdd pmos_lvt l=20n nfin=16    $ vint side, folded
Nanm2   nm2   nm2   vss  vss nmos_lvt l=20n nfin=16    $ diode
Nanm3   ga    nm2   vss  vss nmos_lvt l=20n nfin=16    $ vint side out of ga
Napt    apt   ptail vdd  vdd pmos_lvt l=20n nfin=16    $ two units
Nap1    pd1   xa    apt  vdd pmos_lvt l=20n nfin=16    $ input, 1.25 uA per fin at balance
Nap2    pd2   vint  apt  vdd pmos_lvt l=20n nfin=16    $ input, 1.25 uA per fin at balance
Napl1   pd1   pd1   vss  vss nmos_lvt l=20n nfin=16    $ diode, 1:1 mirrors throughout
Napl2   pd2   pd2   vss  vss nmos_lvt l=20n nfin=16    $ diode
Napc1   ga    pd1   vss  vss nmos_lvt l=20n nfin=16    $ xa side out of ga
Napc2   pm2   pd2   vss  vss nmos_lvt l=20n nfin=16    $ vint side, folded
Napm2   pm2   pm2   vdd  vdd pmos_lvt l=20n nfin=16    $ diode
Napm3   ga    pm2   vdd  vdd pmos_lvt l=20n nfin=16    $ vint side into ga

* 4.6 kohm gives 0.22 mA/V of control current, Ki of about 7 GHz/V at tt
Rint    xa    xb    {4.6k*res_scale}

* xb held at vmid
Nyt     xb    ptail vdd  vdd pmos_lvt l=20n nfin=48    $ six units, the base current
Nyo1    xb    gb    yo   vss nmos_lvt l=20n nfin=32    $ stacked sink, 2 to 11 uA per fin
Nyo2    yo    gb    vss  vss nmos_lvt l=20n nfin=32    $ stacked sink
Nyc1    pctl  gb    yc   vss nmos_lvt l=20n nfin=32    $ copy into pctl, Vds near the sink's
Nyc2    yc    gb    vss  vss nmos_lvt l=20n nfin=32    $ copy into pctl
Rzb     gb    gbz   {10k*res_scale}
Czb     gbz   vss   {20f*cap_scale}
Nynt    bnt   ntail vss  vss nmos_lvt l=20n nfin=80    $ two units
Nyn1    bnd1  xb    bns1 vss nmos_lvt l=20n nfin=16    $ input, stacked for gain
Nyn1b   bns1  xb    bnt  vss nmos_lvt l=20n nfin=16    $ input, stacked for gain
Nyn2    gb    vmid  bns2 vss nmos_lvt l=20n nfin=16    $ input, stacked for gain
Nyn2b   bns2  vmid  bnt  vss nmos_lvt l=20n nfin=16    $ input, stacked for gain
Nynl1   bnd1  bnd1  bnl1 vdd pmos_lvt l=20n nfin=16    $ load diode, stacked
Nynl1b  bnl1  bnd1  vdd  vdd pmos_lvt l=20n nfin=16    $ load diode, stacked
Nynl2   gb    bnd1  bnl2 vdd pmos_lvt l=20n nfin=16    $ load copy, stacked
Nynl2b  bnl2  bnd1  vdd  vdd pmos_lvt l=20n nfin=16    $ load copy, stacked

* proportional transconductor
Npa     pctl  vprop spa  vss nmos_lvt l=20n nfin=48    $ 0.2 uA per fin
Npb     psub  vmid  spb  vss nmos_lvt l=20n nfin=48    $ 0.2 uA per fin
Rpa     spa   spb   {77k*res_scale}
Npta    spa   ntail vss  vss nmos_lvt l=20n nfin=40    $ one unit
Nptb    spb   ntail vss  vss nmos_lvt l=20n nfin=40    $ one unit

* vmid side of the proportional pair returned into pctl, so only the difference remains
Nsda    vdd   psub  sda  vdd pmos_lvt l=20n nfin=16    $ stacked diode
Nsdb    sda   psub  psub vdd pmos_lvt l=20n nfin=16    $ stacked diode
Nsca    vdd   psub  sca  vdd pmos_lvt l=20n nfin=16    $ stacked copy into pctl
Nscb    sca   psub  pctl vdd pmos_lvt l=20n nfin=16    $ stacked copy into pctl

* control diodes
Npda    vdd   pctl  pda  vdd pmos_lvt l=20n nfin=64    $ stacked diode, sums every control current
Npdb    pda   pctl  pctl vdd pmos_lvt l=20n nfin=64    $ stacked diode
Nnca    vdd   pctl  nca  vdd pmos_lvt l=20n nfin=64    $ copy for the nmos side
Nncb    nca   pctl  nctl vdd pmos_lvt l=20n nfin=64    $ copy for the nmos side
Nnda    nctl  nctl  nda  vss nmos_lvt l=20n nfin=64    $ stacked diode
Nndb    nda   nctl  vss  vss nmos_lvt l=20n nfin=64    $ stacked diode

* ring
Xs1     vdd vss ring5 ring1 pctl nctl vco_stage
Xs2     vdd vss ring1 ring2 pctl nctl vco_stage
Xs3     vdd vss ring2 ring3 pctl nctl vco_stage
Xs4     vdd vss ring3 ring4 pctl nctl vco_stage
Xs5     vdd vss ring4 ring5 pctl nctl vco_stage

* output buffer
Nbp1    buf   ring5 vdd  vdd pmos_lvt l=20n nfin=8     $ light load on the ring node
Nbn1    buf   ring5 vss  vss nmos_lvt l=20n nfin=8     $ light load on the ring node
Nbp2    out   buf   vdd  vdd pmos_lvt l=20n nfin=16    $ drives 3 fF at 7 GHz
Nbn2    out   buf   vss  vss nmos_lvt l=20n nfin=16    $ drives 3 fF at 7 GHz

* wire loads
Cw1     settleb vss {0.15f*wire_scale}
Cw2     nfilt   vss {0.15f*wire_scale}
Cw3     pctl    vss {0.15f*wire_scale}
Cw4     nctl    vss {0.15f*wire_scale}
Cw5     ptail   vss {0.15f*wire_scale}
Cw6     ntail   vss {0.15f*wire_scale}
Cw7     xa      vss {0.15f*wire_scale}
Cw8     xb      vss {0.15f*wire_scale}
Cw9     spa     vss {0.15f*wire_scale}
Cw10    spb     vss {0.15f*wire_scale}
Cw11    psub    vss {0.15f*wire_scale}
Cw12    sda     vss {0.15f*wire_scale}
Cw13    sca     vss {0.15f*wire_scale}
Cw14    pda     vss {0.15f*wire_scale}
Cw15    nca     vss {0.15f*wire_scale}
Cw16    nda     vss {0.15f*wire_scale}
Cw17    ring1   vss {0.15f*wire_scale}
Cw18    ring2   vss {0.15f*wire_scale}
Cw19    ring3   vss {0.15f*wire_scale}
Cw20    ring4   vss {0.15f*wire_scale}
Cw21    ring5   vss {0.15f*wire_scale}
Cw22    buf     vss {0.15f*wire_scale}
Cw23    out     vss {0.15f*wire_scale}
Cw24    ga      vss {0.15f*wire_scale}
Cw25    gaz     vss {0.15f*wire_scale}
Cw26    gb      vss {0.15f*wire_scale}
Cw27    gbz     vss {0.15f*wire_scale}
Cw28    ant     vss {0.15f*wire_scale}
Cw29    nd1     vss {0.15f*wire_scale}
Cw30    nd2     vss {0.15f*wire_scale}
Cw31    nm2     vss {0.15f*wire_scale}
Cw32    apt     vss {0.15f*wire_scale}
Cw33    pd1     vss {0.15f*wire_scale}
Cw34    pd2     vss {0.15f*wire_scale}
Cw35    pm2     vss {0.15f*wire_scale}
Cw36    yo      vss {0.15f*wire_scale}
Cw37    yc      vss {0.15f*wire_scale}
Cw38    bnt     vss {0.15f*wire_scale}
Cw39    bnd1    vss {0.15f*wire_scale}
Cw40    bns1    vss {0.15f*wire_scale}
Cw41    bns2    vss {0.15f*wire_scale}
Cw42    bnl1    vss {0.15f*wire_scale}
Cw43    bnl2    vss {0.15f*wire_scale}

.ends vco
