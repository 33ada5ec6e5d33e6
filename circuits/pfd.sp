* ---------------------------------------------------------------------------
* pfd.sp  Tri-state phase-frequency detector with reset delay
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Flop with D tied high and asynchronous reset
* ---------------------------------------------------------------------------
* The arm and low nodes are held by weak keepers, because the divided clock
* can stay low for several nanoseconds during the band search and an open
* node would leak away at 125 C.

.subckt pfd_flop vdd vss clk rst low

* arm node
Nap1  xarm  rst  vdd   vdd  pmos_lvt l=20n nfin=2   $ precharge blocked during reset
Nap2  arm   clk  xarm  vdd  pmos_lvt l=20n nfin=2   $ precharge while clk low
Nan1  arm   rst  vss   vss  nmos_lvt l=20n nfin=3   $ clears arm well ahead of keeper

* arm keeper
Nak1  armb  arm  vdd   vdd  pmos_lvt l=20n nfin=1   $ sense inverter, minimum
Nak2  armb  arm  vss   vss  nmos_lvt l=20n nfin=1   $ sense inverter, minimum
Nak3  kap   armb vdd   vdd  pmos_lvt l=20n nfin=1   $ weak hold, stacked pair
Nak4  arm   armb kap   vdd  pmos_lvt l=20n nfin=1   $ weak hold, stacked pair
Nak5  arm   armb kan   vss  nmos_lvt l=20n nfin=1   $ weak hold, stacked pair
Nak6  kan   armb vss   vss  nmos_lvt l=20n nfin=1   $ weak hold, stacked pair

* output stage, low while asserted
Nlp1  low   arm  vdd   vdd  pmos_lvt l=20n nfin=6   $ 3x, its rise ends the reset pulse
Nln1  low   clk  xlow  vss  nmos_lvt l=20n nfin=3   $ series pair sets fast edge
Nln2  xlow  arm  vss   vss  nmos_lvt l=20n nfin=3   $ series pair sets fast edge

* output keeper
Nlk1  lowb  low  vdd   vdd  pmos_lvt l=20n nfin=1   $ sense inverter, minimum
Nlk2  lowb  low  vss   vss  nmos_lvt l=20n nfin=1   $ sense inverter, minimum
Nlk3  klp   lowb vdd   vdd  pmos_lvt l=20n nfin=1   $ weak hold, stacked pair
Nlk4  low   lowb klp   vdd  pmos_lvt l=20n nfin=1   $ weak hold, stacked pair
Nlk5  low   lowb kln   vss  nmos_lvt l=20n nfin=1   $ weak hold, stacked pair
Nlk6  kln   lowb vss   vss  nmos_lvt l=20n nfin=1   $ weak hold, stacked pair

* wire loads
Cw1   xarm  vss  {0.15f*wire_scale}
Cw2   arm   vss  {0.15f*wire_scale}
Cw3   armb  vss  {0.15f*wire_scale}
Cw4   kap   vss  {0.15f*wire_scale}
Cw5   kan   vss  {0.15f*wire_scale}
Cw6   low   vss  {0.15f*wire_scale}
Cw7   xlow  vss  {0.15f*wire_scale}
Cw8   lowb  vss  {0.15f*wire_scale}
Cw9   klp   vss  {0.15f*wire_scale}
Cw10  kln   vss  {0.15f*wire_scale}
.ends pfd_flop

* ---------------------------------------------------------------------------
* Complementary driver
* ---------------------------------------------------------------------------
* Three inverters make out and a pass gate with two inverters makes outb.
* Cross-coupled inverters at the middle and output taps pull the two edges
* together, so the pair crosses within a picosecond at every corner.

.subckt pfd_split vdd vss low out outb

* true chain
Nt1p  t1    low  vdd   vdd  pmos_lvt l=20n nfin=2   $ light first stage
Nt1n  t1    low  vss   vss  nmos_lvt l=20n nfin=2   $ light first stage
Nt2p  t2    t1   vdd   vdd  pmos_lvt l=20n nfin=2   $ middle tap
Nt2n  t2    t1   vss   vss  nmos_lvt l=20n nfin=2   $ middle tap
Nt3p  out   t2   vdd   vdd  pmos_lvt l=20n nfin=5   $ drives both pump switches
Nt3n  out   t2   vss   vss  nmos_lvt l=20n nfin=4   $ drives both pump switches

* complement chain
Ncgn  c0    vdd  low   vss  nmos_lvt l=20n nfin=2   $ pass gate matches one inverter
Ncgp  c0    vss  low   vdd  pmos_lvt l=20n nfin=2   $ pass gate matches one inverter
Nc1p  c1    c0   vdd   vdd  pmos_lvt l=20n nfin=2   $ middle tap
Nc1n  c1    c0   vss   vss  nmos_lvt l=20n nfin=2   $ middle tap
Nc2p  outb  c1   vdd   vdd  pmos_lvt l=20n nfin=5   $ drives both pump switches
Nc2n  outb  c1   vss   vss  nmos_lvt l=20n nfin=4   $ drives both pump switches

* middle tie
Nm1p  c1    t2   vdd   vdd  pmos_lvt l=20n nfin=1   $ weak tie, aligns taps
Nm1n  c1    t2   vss   vss  nmos_lvt l=20n nfin=1   $ weak tie, aligns taps
Nm2p  t2    c1   vdd   vdd  pmos_lvt l=20n nfin=1   $ weak tie, aligns taps
Nm2n  t2    c1   vss   vss  nmos_lvt l=20n nfin=1   $ weak tie, aligns taps

* output tie
No1p  outb  out  vdd   vdd  pmos_lvt l=20n nfin=1   $ weak tie, aligns outputs
No1n  outb  out  vss   vss  nmos_lvt l=20n nfin=1   $ weak tie, aligns outputs
No2p  out   outb vdd   vdd  pmos_lvt l=20n nfin=1   $ weak tie, aligns outputs
No2n  out   outb vss   vss  nmos_lvt l=20n nfin=1   $ weak tie, aligns outputs

* wire loads
Cw1   t1    vss  {0.15f*wire_scale}
Cw2   t2    vss  {0.15f*wire_scale}
Cw3   out   vss  {0.15f*wire_scale}
Cw4   c0    vss  {0.15f*wire_scale}
Cw5   c1    vss  {0.15f*wire_scale}
Cw6   outb  vss  {0.15f*wire_scale}
.ends pfd_split

* ---------------------------------------------------------------------------
* Detector
* ---------------------------------------------------------------------------

.subckt pfd vdd vss ref fb up upb dn dnb

* flops
Xfup  vdd vss ref rst uplow pfd_flop
Xfdn  vdd vss fb  rst dnlow pfd_flop

* reset gate, NOR of the active-low flop outputs
Nrp1  xr    uplow vdd  vdd  pmos_lvt l=20n nfin=3   $ series pair of NOR, widened for the wire load
Nrp2  both  dnlow xr   vdd  pmos_lvt l=20n nfin=3   $ series pair of NOR, widened for the wire load
Nrn1  both  uplow vss  vss  nmos_lvt l=20n nfin=1   $ NOR pull-down
Nrn2  both  dnlow vss  vss  nmos_lvt l=20n nfin=1   $ NOR pull-down

* reset delay
Nd1p  d1    both  vdd  vdd  pmos_lvt l=20n nfin=1   $ delay stage
Nd1n  d1    both  vss  vss  nmos_lvt l=20n nfin=1   $ delay stage
Nd2p  rst   d1    vdd  vdd  pmos_lvt l=20n nfin=3   $ drives both flops
Nd2n  rst   d1    vss  vss  nmos_lvt l=20n nfin=3   $ drives both flops

* output drivers
Xsup  vdd vss uplow up upb pfd_split
Xsdn  vdd vss dnlow dn dnb pfd_split

* wire loads
Cw1   uplow vss  {0.15f*wire_scale}
Cw2   dnlow vss  {0.15f*wire_scale}
Cw3   xr    vss  {0.15f*wire_scale}
Cw4   both  vss  {0.15f*wire_scale}
Cw5   d1    vss  {0.15f*wire_scale}
Cw6   rst   vss  {0.15f*wire_scale}
.ends pfd
