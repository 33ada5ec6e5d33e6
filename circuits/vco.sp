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

* base current, six units
Xfix1   vdd vss pctl vdd nfilt vco_unit
Xfix2   vdd vss pctl vdd nfilt vco_unit
Xfix3   vdd vss pctl vdd nfilt vco_unit
Xfix4   vdd vss pctl vdd nfilt vco_unit
Xfix5   vdd vss pctl vdd nfilt vco_unit
Xfix6   vdd vss pctl vdd nfilt vco_unit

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
* The pair tails are single devices so that the vint side keeps its current
* down to 0.42 vdd at 0.665 V, where a stacked unit would leave saturation.
Xtail   vdd vss ptail vdd nfilt vco_unit
Ntp     ptail ptail vdd  vdd pmos_lvt l=20n nfin=8     $ local diode
Ntc     ntail ptail vdd  vdd pmos_lvt l=20n nfin=8     $ unit copy
Ntd     ntail ntail vss  vss nmos_lvt l=20n nfin=40    $ weak inversion, low saturation voltage

* integral transconductor
Nia     pctl  vint  sia  vss nmos_lvt l=20n nfin=192   $ 0.2 uA per fin, low vgs at 0.42 vdd
Nib     psub  vmid  sib  vss nmos_lvt l=20n nfin=192   $ 0.2 uA per fin
Ria     sia   sib   {9.2k*res_scale}
Nita    sia   ntail vss  vss nmos_lvt l=20n nfin=160   $ four units
Nitb    sib   ntail vss  vss nmos_lvt l=20n nfin=160   $ four units

* proportional transconductor
Npa     pctl  vprop spa  vss nmos_lvt l=20n nfin=48    $ 0.2 uA per fin
Npb     psub  vmid  spb  vss nmos_lvt l=20n nfin=48    $ 0.2 uA per fin
Rpa     spa   spb   {77k*res_scale}
Npta    spa   ntail vss  vss nmos_lvt l=20n nfin=40    $ one unit
Nptb    spb   ntail vss  vss nmos_lvt l=20n nfin=40    $ one unit

* reference-side currents returned into pctl, so only the difference remains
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
Cw7     sia     vss {0.15f*wire_scale}
Cw8     sib     vss {0.15f*wire_scale}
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

.ends vco
