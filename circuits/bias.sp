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
* One error amplifier drives gp. The floating pair Nfn and Npf passes 1 uA
* from gp to gn, with its gates on diode stacks that copy it and a quarter
* of each output device, so each side closes a translinear loop and fin ratios
* set the output pair's current whatever the amplifier's offset. The tail
* and every current of the loops are copies of the nref unit, so the beta
* multiplier's spread moves neither the output pair's current nor the
* amplifier's slew. The input pair, the mirror load and the loops' devices
* are drawn as unit instances, so that each unit draws its own threshold in
* the mismatch run, as the fins of one wide device average theirs.

* error amplifier
Nvt1   vnt      nref   vnm      vss  nmos_lvt l=20n nfin=3   $ tail, 15 uA, slews the output gates at ss
Nvt2   vnm      nref   vss      vss  nmos_lvt l=20n nfin=3   $ tail, 15 uA, slews the output gates at ss
Nva1    vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva2    vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva3    vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva4    vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva5    vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva6    vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva7    vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva8    vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva9    vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva10   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva11   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva12   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva13   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva14   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva15   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva16   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva17   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva18   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva19   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva20   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva21   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva22   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva23   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva24   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva25   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva26   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva27   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva28   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva29   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva30   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva31   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nva32   vad     vmid   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb1    gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb2    gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb3    gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb4    gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb5    gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb6    gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb7    gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb8    gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb9    gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb10   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb11   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb12   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb13   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb14   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb15   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb16   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb17   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb18   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb19   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb20   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb21   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb22   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb23   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb24   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb25   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb26   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb27   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb28   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb29   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb30   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb31   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Nvb32   gp      half   vnt      vss  nmos_lvt l=20n nfin=1   $ input unit, 32 a side for offset
Npva1a  vad     vad    vpa1     vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva1b  vpa1    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva2a  vad     vad    vpa2     vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva2b  vpa2    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva3a  vad     vad    vpa3     vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva3b  vpa3    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva4a  vad     vad    vpa4     vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva4b  vpa4    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva5a  vad     vad    vpa5     vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva5b  vpa5    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva6a  vad     vad    vpa6     vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva6b  vpa6    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva7a  vad     vad    vpa7     vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva7b  vpa7    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva8a  vad     vad    vpa8     vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva8b  vpa8    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva9a  vad     vad    vpa9     vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva9b  vpa9    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva10a vad     vad    vpa10    vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva10b vpa10   vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva11a vad     vad    vpa11    vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva11b vpa11   vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva12a vad     vad    vpa12    vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva12b vpa12   vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva13a vad     vad    vpa13    vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva13b vpa13   vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva14a vad     vad    vpa14    vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva14b vpa14   vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva15a vad     vad    vpa15    vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva15b vpa15   vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva16a vad     vad    vpa16    vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npva16b vpa16   vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ load diode unit, output pair's density
Npvb1a  gp      vad    vpb1     vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb1b  vpb1    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb2a  gp      vad    vpb2     vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb2b  vpb2    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb3a  gp      vad    vpb3     vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb3b  vpb3    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb4a  gp      vad    vpb4     vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb4b  vpb4    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb5a  gp      vad    vpb5     vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb5b  vpb5    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb6a  gp      vad    vpb6     vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb6b  vpb6    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb7a  gp      vad    vpb7     vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb7b  vpb7    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb8a  gp      vad    vpb8     vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb8b  vpb8    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb9a  gp      vad    vpb9     vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb9b  vpb9    vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb10a gp      vad    vpb10    vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb10b vpb10   vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb11a gp      vad    vpb11    vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb11b vpb11   vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb12a gp      vad    vpb12    vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb12b vpb12   vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb13a gp      vad    vpb13    vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb13b vpb13   vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb14a gp      vad    vpb14    vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb14b vpb14   vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb15a gp      vad    vpb15    vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb15b vpb15   vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb16a gp      vad    vpb16    vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad
Npvb16b vpb16   vad    vdd      vdd  pmos_lvt l=20n nfin=1   $ mirror unit, holds gp near vad

* floating class-AB control
Nir1   vir      nref   vir1     vss  nmos_lvt l=20n nfin=1   $ four-high stack, a quarter of the unit
Nir2   vir1     nref   vir2     vss  nmos_lvt l=20n nfin=1   $ four-high stack, a quarter of the unit
Nir3   vir2     nref   vir3     vss  nmos_lvt l=20n nfin=1   $ four-high stack, a quarter of the unit
Nir4   vir3     nref   vss      vss  nmos_lvt l=20n nfin=1   $ four-high stack, a quarter of the unit
Npir1  vir      vir    vpim     vdd  pmos_lvt l=20n nfin=5   $ vir diode, 0.5 uA per fin
Npir2  vpim     vir    vdd      vdd  pmos_lvt l=20n nfin=5   $ vir diode, 0.5 uA per fin
Npib1a gp       vir    vpc1     vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 1 uA into gp
Npib1b vpc1     vir    vdd      vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 1 uA into gp
Npib2a gp       vir    vpc2     vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 1 uA into gp
Npib2b vpc2     vir    vdd      vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 1 uA into gp
Npnr1a vnr      vir    vpn1     vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 1 uA into vnr
Npnr1b vpn1     vir    vdd      vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 1 uA into vnr
Npnr2a vnr      vir    vpn2     vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 1 uA into vnr
Npnr2b vpn2     vir    vdd      vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 1 uA into vnr
Nnr1   vnr      vnr    vnrm     vss  nmos_lvt l=20n nfin=2   $ vnr diode, 0.5 uA per fin
Nnr2   vnrm     vnr    vss      vss  nmos_lvt l=20n nfin=2   $ vnr diode, 0.5 uA per fin
Nfn1   gp       bn     gn       vss  nmos_lvt l=20n nfin=1   $ floating unit, 0.125 uA per fin
Nfn2   gp       bn     gn       vss  nmos_lvt l=20n nfin=1   $ floating unit, 0.125 uA per fin
Nfn3   gp       bn     gn       vss  nmos_lvt l=20n nfin=1   $ floating unit, 0.125 uA per fin
Nfn4   gp       bn     gn       vss  nmos_lvt l=20n nfin=1   $ floating unit, 0.125 uA per fin
Npf1   gn       bp     gp       vdd  pmos_lvt l=20n nfin=1   $ floating unit, 0.125 uA per fin
Npf2   gn       bp     gp       vdd  pmos_lvt l=20n nfin=1   $ floating unit, 0.125 uA per fin
Npf3   gn       bp     gp       vdd  pmos_lvt l=20n nfin=1   $ floating unit, 0.125 uA per fin
Npf4   gn       bp     gp       vdd  pmos_lvt l=20n nfin=1   $ floating unit, 0.125 uA per fin
Nib1a  gn       vnr    vib1     vss  nmos_lvt l=20n nfin=1   $ copy of vnr, 1 uA out of gn like Npib
Nib1b  vib1     vnr    vss      vss  nmos_lvt l=20n nfin=1   $ copy of vnr, 1 uA out of gn like Npib
Nib2a  gn       vnr    vib2     vss  nmos_lvt l=20n nfin=1   $ copy of vnr, 1 uA out of gn like Npib
Nib2b  vib2     vnr    vss      vss  nmos_lvt l=20n nfin=1   $ copy of vnr, 1 uA out of gn like Npib

* translinear references
Npbn1a bn       vir    vbn1     vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 2 uA into the nmos stack
Npbn1b vbn1     vir    vdd      vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 2 uA into the nmos stack
Npbn2a bn       vir    vbn2     vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 2 uA into the nmos stack
Npbn2b vbn2     vir    vdd      vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 2 uA into the nmos stack
Npbn3a bn       vir    vbn3     vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 2 uA into the nmos stack
Npbn3b vbn3     vir    vdd      vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 2 uA into the nmos stack
Npbn4a bn       vir    vbn4     vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 2 uA into the nmos stack
Npbn4b vbn4     vir    vdd      vdd  pmos_lvt l=20n nfin=1   $ copy of vir, 2 uA into the nmos stack
Ndn11  bn       bn     dn       vss  nmos_lvt l=20n nfin=4   $ Nfn's density, 0.125 uA per fin
Ndn12  bn       bn     dn       vss  nmos_lvt l=20n nfin=4   $ Nfn's density, 0.125 uA per fin
Ndn13  bn       bn     dn       vss  nmos_lvt l=20n nfin=4   $ Nfn's density, 0.125 uA per fin
Ndn14  bn       bn     dn       vss  nmos_lvt l=20n nfin=4   $ Nfn's density, 0.125 uA per fin
Ndn2   dn       dn     dnm      vss  nmos_lvt l=20n nfin=12  $ Nvo over four, so Nvo carries 4 x 2 uA
Ndn3   dnm      dn     vss      vss  nmos_lvt l=20n nfin=12  $ Nvo over four, so Nvo carries 4 x 2 uA
Nbp1a  bp       vnr    vbp1     vss  nmos_lvt l=20n nfin=1   $ copy of vnr, 2 uA out of the pmos stack
Nbp1b  vbp1     vnr    vss      vss  nmos_lvt l=20n nfin=1   $ copy of vnr, 2 uA out of the pmos stack
Nbp2a  bp       vnr    vbp2     vss  nmos_lvt l=20n nfin=1   $ copy of vnr, 2 uA out of the pmos stack
Nbp2b  vbp2     vnr    vss      vss  nmos_lvt l=20n nfin=1   $ copy of vnr, 2 uA out of the pmos stack
Nbp3a  bp       vnr    vbp3     vss  nmos_lvt l=20n nfin=1   $ copy of vnr, 2 uA out of the pmos stack
Nbp3b  vbp3     vnr    vss      vss  nmos_lvt l=20n nfin=1   $ copy of vnr, 2 uA out of the pmos stack
Nbp4a  bp       vnr    vbp4     vss  nmos_lvt l=20n nfin=1   $ copy of vnr, 2 uA out of the pmos stack
Nbp4b  vbp4     vnr    vss      vss  nmos_lvt l=20n nfin=1   $ copy of vnr, 2 uA out of the pmos stack
Npdp11 bp       bp     dp       vdd  pmos_lvt l=20n nfin=4   $ Npf's density, 0.125 uA per fin
Npdp12 bp       bp     dp       vdd  pmos_lvt l=20n nfin=4   $ Npf's density, 0.125 uA per fin
Npdp13 bp       bp     dp       vdd  pmos_lvt l=20n nfin=4   $ Npf's density, 0.125 uA per fin
Npdp14 bp       bp     dp       vdd  pmos_lvt l=20n nfin=4   $ Npf's density, 0.125 uA per fin
Npdp2  dp       dp     dpm      vdd  pmos_lvt l=20n nfin=16  $ Npvo over four, so Npvo carries 4 x 2 uA
Npdp3  dpm      dp     vdd      vdd  pmos_lvt l=20n nfin=16  $ Npvo over four, so Npvo carries 4 x 2 uA

* output pair
Npvo1  vmid     gp     vpom     vdd  pmos_lvt l=20n nfin=64  $ sources 150 uA at ss, 125 C
Npvo2  vpom     gp     vdd      vdd  pmos_lvt l=20n nfin=64  $ sources 150 uA at ss, 125 C
Nvo1   vmid     gn     vnom     vss  nmos_lvt l=20n nfin=48  $ sinks 150 uA at ss, 125 C
Nvo2   vnom     gn     vss      vss  nmos_lvt l=20n nfin=48  $ sinks 150 uA at ss, 125 C

* compensation and decoupling
* The 40 kohm zeros hold the ring after a kick to a Q under 1.5, and Cmid
* with what pll.sp hangs on vmid holds a 20 uA step to under 10 mV.
Ccp    vmid   cpz    {20f*cap_scale}
Rcp    cpz    gp     {40k*res_scale}
Ccn    vmid   cnz    {20f*cap_scale}
Rcn    cnz    gn     {40k*res_scale}
Cmid   vmid   vss    {3p*cap_scale}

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
Cw1   wide     vss  {0.15f*wire_scale}
Cw2   nbias    vss  {0.15f*wire_scale}
Cw3   pbias    vss  {0.15f*wire_scale}
Cw4   nref     vss  {0.15f*wire_scale}
Cw5   vmid     vss  {0.15f*wire_scale}
Cw6   vth_high vss  {0.15f*wire_scale}
Cw7   vth_low  vss  {0.15f*wire_scale}
Cw8   bd       vss  {0.15f*wire_scale}
Cw9   bk       vss  {0.15f*wire_scale}
Cw10  bs       vss  {0.15f*wire_scale}
Cw11  pd       vss  {0.15f*wire_scale}
Cw12  pm       vss  {0.15f*wire_scale}
Cw13  su       vss  {0.15f*wire_scale}
Cw14  half     vss  {0.15f*wire_scale}
Cw15  quart    vss  {0.15f*wire_scale}
Cw16  ot       vss  {0.15f*wire_scale}
Cw17  os       vss  {0.15f*wire_scale}
Cw18  od       vss  {0.15f*wire_scale}
Cw19  og       vss  {0.15f*wire_scale}
Cw20  odm      vss  {0.15f*wire_scale}
Cw21  ogm      vss  {0.15f*wire_scale}
Cw22  oa       vss  {0.15f*wire_scale}
Cw23  ob       vss  {0.15f*wire_scale}
Cw24  rd       vss  {0.15f*wire_scale}
Cw25  rm1      vss  {0.15f*wire_scale}
Cw26  force    vss  {0.15f*wire_scale}
Cw27  rm2      vss  {0.15f*wire_scale}
Cw28  um       vss  {0.15f*wire_scale}
Cw29  vnt      vss  {0.15f*wire_scale}
Cw30  vnm      vss  {0.15f*wire_scale}
Cw31  vad      vss  {0.15f*wire_scale}
Cw32  gp       vss  {0.15f*wire_scale}
Cw33  gn       vss  {0.15f*wire_scale}
Cw34  cpz      vss  {0.15f*wire_scale}
Cw35  cnz      vss  {0.15f*wire_scale}
Cw36  vpa1     vss  {0.15f*wire_scale}
Cw37  vpa2     vss  {0.15f*wire_scale}
Cw38  vpa3     vss  {0.15f*wire_scale}
Cw39  vpa4     vss  {0.15f*wire_scale}
Cw40  vpa5     vss  {0.15f*wire_scale}
Cw41  vpa6     vss  {0.15f*wire_scale}
Cw42  vpa7     vss  {0.15f*wire_scale}
Cw43  vpa8     vss  {0.15f*wire_scale}
Cw44  vpb1     vss  {0.15f*wire_scale}
Cw45  vpb2     vss  {0.15f*wire_scale}
Cw46  vpb3     vss  {0.15f*wire_scale}
Cw47  vpb4     vss  {0.15f*wire_scale}
Cw48  vpb5     vss  {0.15f*wire_scale}
Cw49  vpb6     vss  {0.15f*wire_scale}
Cw50  vpb7     vss  {0.15f*wire_scale}
Cw51  vpb8     vss  {0.15f*wire_scale}
Cw52  vpa9     vss  {0.15f*wire_scale}
Cw53  vpa10    vss  {0.15f*wire_scale}
Cw54  vpa11    vss  {0.15f*wire_scale}
Cw55  vpa12    vss  {0.15f*wire_scale}
Cw56  vpa13    vss  {0.15f*wire_scale}
Cw57  vpa14    vss  {0.15f*wire_scale}
Cw58  vpa15    vss  {0.15f*wire_scale}
Cw59  vpa16    vss  {0.15f*wire_scale}
Cw60  vpb9     vss  {0.15f*wire_scale}
Cw61  vpb10    vss  {0.15f*wire_scale}
Cw62  vpb11    vss  {0.15f*wire_scale}
Cw63  vpb12    vss  {0.15f*wire_scale}
Cw64  vpb13    vss  {0.15f*wire_scale}
Cw65  vpb14    vss  {0.15f*wire_scale}
Cw66  vpb15    vss  {0.15f*wire_scale}
Cw67  vpb16    vss  {0.15f*wire_scale}
Cw68  vir      vss  {0.15f*wire_scale}
Cw69  vpc1     vss  {0.15f*wire_scale}
Cw70  vpc2     vss  {0.15f*wire_scale}
Cw71  vir1     vss  {0.15f*wire_scale}
Cw72  vir2     vss  {0.15f*wire_scale}
Cw73  vir3     vss  {0.15f*wire_scale}
Cw74  vpim     vss  {0.15f*wire_scale}
Cw75  vpn1     vss  {0.15f*wire_scale}
Cw76  vpn2     vss  {0.15f*wire_scale}
Cw77  vnr      vss  {0.15f*wire_scale}
Cw78  vnrm     vss  {0.15f*wire_scale}
Cw79  vib1     vss  {0.15f*wire_scale}
Cw80  vib2     vss  {0.15f*wire_scale}
Cw81  vbp1     vss  {0.15f*wire_scale}
Cw82  vbp2     vss  {0.15f*wire_scale}
Cw83  vbp3     vss  {0.15f*wire_scale}
Cw84  vbp4     vss  {0.15f*wire_scale}
Cw85  bn       vss  {0.15f*wire_scale}
Cw86  vbn1     vss  {0.15f*wire_scale}
Cw87  vbn2     vss  {0.15f*wire_scale}
Cw88  vbn3     vss  {0.15f*wire_scale}
Cw89  vbn4     vss  {0.15f*wire_scale}
Cw90  dn       vss  {0.15f*wire_scale}
Cw91  dnm      vss  {0.15f*wire_scale}
Cw92  bp       vss  {0.15f*wire_scale}
Cw93  dp       vss  {0.15f*wire_scale}
Cw94  dpm      vss  {0.15f*wire_scale}
Cw95  vpom     vss  {0.15f*wire_scale}
Cw96  vnom     vss  {0.15f*wire_scale}
Cw97  t70      vss  {0.15f*wire_scale}
Cw98  t58      vss  {0.15f*wire_scale}
Cw99  t42      vss  {0.15f*wire_scale}
Cw100 t30      vss  {0.15f*wire_scale}
Cw101 wideb    vss  {0.15f*wire_scale}

.ends bias
