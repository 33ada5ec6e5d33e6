* ---------------------------------------------------------------------------
* bias.sp  Bias, vdd/R reference, vmid buffer and window ladder
* ---------------------------------------------------------------------------
* A stacked nmos_lvt pair of nfin=2 with both gates at nbias sinks about 2 uA,
* and a stacked pmos_lvt pair of nfin=4 with both gates at pbias sources about
* the same. The current rises from cold to hot, so nbias and pbias serve only
* amplifier tails and loads.

.subckt bias vdd vss wide nbias pbias nref vmid vth_high vth_low

* ---------------------------------------------------------------------------
* Beta multiplier
* ---------------------------------------------------------------------------
Nbd1   nbias    nbias  bd       vss  nmos_lvt l=20n nfin=2   $ unit diode, stacked
Nbd2   bd       nbias  vss      vss  nmos_lvt l=20n nfin=2   $ unit diode, stacked
Nbk1   pbias    nbias  bk       vss  nmos_lvt l=20n nfin=8   $ 4x unit sets delta-Vgs
Nbk2   bk       nbias  bs       vss  nmos_lvt l=20n nfin=8   $ 4x unit sets delta-Vgs
Rbs    bs     vss    {24k*res_scale}
Npbd1  pbias    pbias  pd       vdd  pmos_lvt l=20n nfin=4   $ stacked, matches mirror
Npbd2  pd       pbias  vdd      vdd  pmos_lvt l=20n nfin=4   $ stacked, matches mirror
Npbm1  nbias    pbias  pm       vdd  pmos_lvt l=20n nfin=4   $ 1:1 copy into unit diode
Npbm2  pm       pbias  vdd      vdd  pmos_lvt l=20n nfin=4   $ 1:1 copy into unit diode
Cnbias nbias  vss    {50f*cap_scale}
Cpbias pbias  vdd    {50f*cap_scale}

* start-up leg
Rsu    vdd    su     {2meg*res_scale}
Nsu    su       nbias  vss      vss  nmos_lvt l=20n nfin=2   $ outpulls 0.35 uA once biased
Ninj   pbias    su     vss      vss  nmos_lvt l=20n nfin=1   $ kick, off when su is low

* ---------------------------------------------------------------------------
* Reference, 0.25 vdd across Rref
* ---------------------------------------------------------------------------
Rq3    vdd    half   {200k*res_scale}
Rq2    half   quart  {100k*res_scale}
Rq1    quart  vss    {100k*res_scale}
Cquart quart  vss    {100f*cap_scale}
Chalf  half   vss    {100f*cap_scale}

Npot1  ot       pbias  vdd      vdd  pmos_lvt l=20n nfin=4   $ tail, about 2 uA
Npot2  os       pbias  ot       vdd  pmos_lvt l=20n nfin=4   $ tail, stacked
Npoa1  od       force  oa       vdd  pmos_lvt l=20n nfin=2   $ input, stacked lifts os
Npoa2  oa       force  os       vdd  pmos_lvt l=20n nfin=2   $ input, stacked lifts os
Npob1  og       quart  ob       vdd  pmos_lvt l=20n nfin=2   $ input, stacked lifts os
Npob2  ob       quart  os       vdd  pmos_lvt l=20n nfin=2   $ input, stacked lifts os
Nod1   od       od     odm      vss  nmos_lvt l=20n nfin=2   $ load, stacked for gain
Nod2   odm      od     vss      vss  nmos_lvt l=20n nfin=2   $ load, stacked for gain
Nog1   og       od     ogm      vss  nmos_lvt l=20n nfin=2   $ load, stacked for gain
Nog2   ogm      od     vss      vss  nmos_lvt l=20n nfin=2   $ load, stacked for gain
Cog    og     vdd    {200f*cap_scale}

Npr1a  rd       og     rm1      vdd  pmos_lvt l=20n nfin=2   $ forcing device, stacked
Npr1b  rm1      og     vdd      vdd  pmos_lvt l=20n nfin=2   $ forcing device, stacked
Rdrop  rd     force  {22.75k*res_scale}
Rref   force  vss    {17.5k*res_scale}

* The drop resistor lifts the forcing device's drain to about the nref level, so
* both PMOS copies see the same Vsd.
Npr2a  nref     og     rm2      vdd  pmos_lvt l=20n nfin=2   $ copy of forcing device
Npr2b  rm2      og     vdd      vdd  pmos_lvt l=20n nfin=2   $ copy of forcing device
Nu1    nref     nref   um       vss  nmos_lvt l=20n nfin=2   $ the 10 uA unit
Nu2    um       nref   vss      vss  nmos_lvt l=20n nfin=2   $ the 10 uA unit

* ---------------------------------------------------------------------------
* vmid buffer
* ---------------------------------------------------------------------------
* Two first stages drive the output pair. Each output device copies its own
* stage's load, so the quiescent current is set by mirror ratios.
Nvt1   vnt      nbias  vnm      vss  nmos_lvt l=20n nfin=2   $ tail, one unit
Nvt2   vnm      nbias  vss      vss  nmos_lvt l=20n nfin=2   $ tail, one unit
Nva    vnd      vmid   vnt      vss  nmos_lvt l=20n nfin=8   $ input, low Vgs at 0.5 vdd
Nvb    gp       half   vnt      vss  nmos_lvt l=20n nfin=8   $ input, low Vgs at 0.5 vdd
Npvd1  vnd      vnd    vpdm     vdd  pmos_lvt l=20n nfin=2   $ load diode
Npvd2  vpdm     vnd    vdd      vdd  pmos_lvt l=20n nfin=2   $ load diode
Npvg1  gp       vnd    vpgm     vdd  pmos_lvt l=20n nfin=2   $ load mirror
Npvg2  vpgm     vnd    vdd      vdd  pmos_lvt l=20n nfin=2   $ load mirror

Npvt1  vpt      pbias  vptm     vdd  pmos_lvt l=20n nfin=4   $ tail, one unit
Npvt2  vptm     pbias  vdd      vdd  pmos_lvt l=20n nfin=4   $ tail, one unit
Npva   vpd      vmid   vpt      vdd  pmos_lvt l=20n nfin=8   $ input, low Vsg at 0.5 vdd
Npvb   gn       half   vpt      vdd  pmos_lvt l=20n nfin=8   $ input, low Vsg at 0.5 vdd
Nvd1   vpd      vpd    vndm     vss  nmos_lvt l=20n nfin=2   $ load diode
Nvd2   vndm     vpd    vss      vss  nmos_lvt l=20n nfin=2   $ load diode
Nvg1   gn       vpd    vngm     vss  nmos_lvt l=20n nfin=2   $ load mirror
Nvg2   vngm     vpd    vss      vss  nmos_lvt l=20n nfin=2   $ load mirror

Npvo1  vmid     gp     vpom     vdd  pmos_lvt l=20n nfin=64  $ 32x load, sources 150 uA
Npvo2  vpom     gp     vdd      vdd  pmos_lvt l=20n nfin=64  $ 32x load, sources 150 uA
Nvo1   vmid     gn     vnom     vss  nmos_lvt l=20n nfin=48  $ 24x load, sinks 150 uA
Nvo2   vnom     gn     vss      vss  nmos_lvt l=20n nfin=48  $ 24x load, sinks 150 uA
Ccp    vmid   gp     {60f*cap_scale}
Ccn    vmid   gn     {60f*cap_scale}
Cmid   vmid   vss    {1p*cap_scale}

* ---------------------------------------------------------------------------
* Window ladder
* ---------------------------------------------------------------------------
Rl5    vdd    t70    {1500*res_scale}
Rl4    t70    t58    {600*res_scale}
Rl3    t58    t42    {800*res_scale}
Rl2    t42    t30    {600*res_scale}
Rl1    t30    vss    {1500*res_scale}

Npwi   wideb    wide   vdd      vdd  pmos_lvt l=20n nfin=2   $ local inverse of wide
Nwi    wideb    wide   vss      vss  nmos_lvt l=20n nfin=1   $ local inverse of wide

Nsh    t58      wideb  vth_high vss  nmos_lvt l=20n nfin=24   $ search tap, line settles in 2 ns
Npsh   t58      wide   vth_high vdd  pmos_lvt l=20n nfin=24   $ search tap, line settles in 2 ns
Nlh    t70      wide   vth_high vss  nmos_lvt l=20n nfin=24   $ lock tap, line settles in 2 ns
Nplh   t70      wideb  vth_high vdd  pmos_lvt l=20n nfin=24   $ lock tap, line settles in 2 ns
Nsl    t42      wideb  vth_low  vss  nmos_lvt l=20n nfin=24   $ search tap, line settles in 2 ns
Npsl   t42      wide   vth_low  vdd  pmos_lvt l=20n nfin=24   $ search tap, line settles in 2 ns
Nll    t30      wide   vth_low  vss  nmos_lvt l=20n nfin=24   $ lock tap, line settles in 2 ns
Npll   t30      wideb  vth_low  vdd  pmos_lvt l=20n nfin=24   $ lock tap, line settles in 2 ns

* Threshold lines carry 200 fF so a comparator kick moves them about 1 mV.
Cthh   vth_high vss  {200f*cap_scale}
Cthl   vth_low  vss  {200f*cap_scale}

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw1    wide   vss  {0.15f*wire_scale}
Cw2    nbias  vss  {0.15f*wire_scale}
Cw3    pbias  vss  {0.15f*wire_scale}
Cw4    nref   vss  {0.15f*wire_scale}
Cw5    vmid   vss  {0.15f*wire_scale}
Cw6    vth_high vss {0.15f*wire_scale}
Cw7    vth_low vss  {0.15f*wire_scale}
Cw8    bd     vss  {0.15f*wire_scale}
Cw9    bk     vss  {0.15f*wire_scale}
Cw10   bs     vss  {0.15f*wire_scale}
Cw11   pd     vss  {0.15f*wire_scale}
Cw12   pm     vss  {0.15f*wire_scale}
Cw13   su     vss  {0.15f*wire_scale}
Cw14   half   vss  {0.15f*wire_scale}
Cw15   quart  vss  {0.15f*wire_scale}
Cw16   ot     vss  {0.15f*wire_scale}
Cw17   os     vss  {0.15f*wire_scale}
Cw18   od     vss  {0.15f*wire_scale}
Cw19   og     vss  {0.15f*wire_scale}
Cw20   odm    vss  {0.15f*wire_scale}
Cw21   ogm    vss  {0.15f*wire_scale}
Cw46   oa     vss  {0.15f*wire_scale}
Cw47   ob     vss  {0.15f*wire_scale}
Cw22   rd     vss  {0.15f*wire_scale}
Cw23   rm1    vss  {0.15f*wire_scale}
Cw24   force  vss  {0.15f*wire_scale}
Cw25   rm2    vss  {0.15f*wire_scale}
Cw26   um     vss  {0.15f*wire_scale}
Cw27   vnt    vss  {0.15f*wire_scale}
Cw28   vnm    vss  {0.15f*wire_scale}
Cw29   vnd    vss  {0.15f*wire_scale}
Cw30   gp     vss  {0.15f*wire_scale}
Cw31   vpdm   vss  {0.15f*wire_scale}
Cw32   vpgm   vss  {0.15f*wire_scale}
Cw33   vpt    vss  {0.15f*wire_scale}
Cw34   vptm   vss  {0.15f*wire_scale}
Cw35   vpd    vss  {0.15f*wire_scale}
Cw36   gn     vss  {0.15f*wire_scale}
Cw37   vndm   vss  {0.15f*wire_scale}
Cw38   vngm   vss  {0.15f*wire_scale}
Cw39   vpom   vss  {0.15f*wire_scale}
Cw40   vnom   vss  {0.15f*wire_scale}
Cw41   t70    vss  {0.15f*wire_scale}
Cw42   t58    vss  {0.15f*wire_scale}
Cw43   t42    vss  {0.15f*wire_scale}
Cw44   t30    vss  {0.15f*wire_scale}
Cw45   wideb  vss  {0.15f*wire_scale}

.ends bias
