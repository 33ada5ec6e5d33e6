* ---------------------------------------------------------------------------
* comp_high.sp  StrongARM comparator, NMOS pair, with SR latch
* ---------------------------------------------------------------------------

.subckt comp_high vdd vss clk inp inn out

* ---------------------------------------------------------------------------
* Clock buffer
* ---------------------------------------------------------------------------
* The tail and reset gates hang on a local buffer, so the shared reference
* net sees three fins and little of the latch's clock feedthrough.
Nc1p    clkb    clk     vdd     vdd  pmos_lvt l=20n nfin=2   $ small load on the shared clock
Nc1n    clkb    clk     vss     vss  nmos_lvt l=20n nfin=1   $ small load on the shared clock
Nc2p    clkd    clkb    vdd     vdd  pmos_lvt l=20n nfin=8   $ drives 24 fins of tail and reset
Nc2n    clkd    clkb    vss     vss  nmos_lvt l=20n nfin=4   $ drives 24 fins of tail and reset

* ---------------------------------------------------------------------------
* StrongARM latch
* ---------------------------------------------------------------------------
Ntail   tail    clkd    vss     vss  nmos_lvt l=20n nfin=8   $ small tail, for gain before the latch

* input pair, thirty-two devices a side
* Each side is 32 separate devices, so their threshold offsets average to
* 1.8 mV sigma, 2.5 mV across the pair. The tail is kept at 8 fins, so
* that the pair integrates longer before the latch fires, which lowers the
* share of the latch's offset seen at the input.
Nip0    xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip1    xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip2    xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip3    xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip4    xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip5    xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip6    xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip7    xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip8    xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip9    xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip10   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip11   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip12   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip13   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip14   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip15   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip16   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip17   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip18   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip19   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip20   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip21   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip22   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip23   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip24   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip25   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip26   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip27   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip28   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip29   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip30   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nip31   xp      inp     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin0    xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin1    xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin2    xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin3    xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin4    xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin5    xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin6    xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin7    xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin8    xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin9    xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin10   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin11   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin12   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin13   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin14   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin15   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin16   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin17   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin18   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin19   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin20   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin21   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin22   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin23   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin24   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin25   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin26   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin27   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin28   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin29   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin30   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nin31   xn      inn     tail    vss  nmos_lvt l=20n nfin=2   $ paralleled for offset

* cross-coupled pair, eight devices a side
* About a quarter of this pair's offset reaches the input at the lock tap,
* so it is paralleled like the input pair.
Nlp0    outn    outp    xp      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp1    outn    outp    xp      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp2    outn    outp    xp      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp3    outn    outp    xp      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp4    outn    outp    xp      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp5    outn    outp    xp      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp6    outn    outp    xp      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp7    outn    outp    xp      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nln0    outp    outn    xn      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nln1    outp    outn    xn      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nln2    outp    outn    xn      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nln3    outp    outn    xn      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nln4    outp    outn    xn      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nln5    outp    outn    xn      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nln6    outp    outn    xn      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
Nln7    outp    outn    xn      vss  nmos_lvt l=20n nfin=2   $ paralleled for offset
* The loads stay at two a side. Their offset reaches the input in
* proportion to their width, so paralleling them raises it.
Nqp0    outn    outp    vdd     vdd  pmos_lvt l=20n nfin=2   $ regenerative load, two a side
Nqp1    outn    outp    vdd     vdd  pmos_lvt l=20n nfin=2   $ regenerative load, two a side
Nqn0    outp    outn    vdd     vdd  pmos_lvt l=20n nfin=2   $ regenerative load, two a side
Nqn1    outp    outn    vdd     vdd  pmos_lvt l=20n nfin=2   $ regenerative load, two a side

* precharge while clk is low
Nrop    outp    clkd    vdd     vdd  pmos_lvt l=20n nfin=4   $ reset within half a cycle
Nron    outn    clkd    vdd     vdd  pmos_lvt l=20n nfin=4   $ reset within half a cycle
Nrxp    xp      clkd    vdd     vdd  pmos_lvt l=20n nfin=4   $ clears the pair's memory
Nrxn    xn      clkd    vdd     vdd  pmos_lvt l=20n nfin=4   $ clears the pair's memory

* ---------------------------------------------------------------------------
* Set-reset latch
* ---------------------------------------------------------------------------
* The latch outputs see only these inverters. Driving the set-reset gates
* directly loads them by state and gave 15 mV of hysteresis.
Nisp    set     outn    vdd     vdd  pmos_lvt l=20n nfin=2   $ equal load on both sides
Nisn    set     outn    vss     vss  nmos_lvt l=20n nfin=1   $ equal load on both sides
Nirp    rst     outp    vdd     vdd  pmos_lvt l=20n nfin=2   $ equal load on both sides
Nirn    rst     outp    vss     vss  nmos_lvt l=20n nfin=1   $ equal load on both sides

* NOR pair on the active-high inverted outputs
Nsa1    sam     set     vdd     vdd  pmos_lvt l=20n nfin=4   $ NOR stack
Nsa2    q       qb      sam     vdd  pmos_lvt l=20n nfin=4   $ NOR stack
Nsa3    q       set     vss     vss  nmos_lvt l=20n nfin=2   $ NOR pull-down
Nsa4    q       qb      vss     vss  nmos_lvt l=20n nfin=2   $ NOR pull-down
Nsb1    sbm     rst     vdd     vdd  pmos_lvt l=20n nfin=4   $ NOR stack
Nsb2    qb      q       sbm     vdd  pmos_lvt l=20n nfin=4   $ NOR stack
Nsb3    qb      rst     vss     vss  nmos_lvt l=20n nfin=2   $ NOR pull-down
Nsb4    qb      q       vss     vss  nmos_lvt l=20n nfin=2   $ NOR pull-down

* output buffer, with a matching dummy
Nbop    out     q       vdd     vdd  pmos_lvt l=20n nfin=4   $ drives the logic input
Nbon    out     q       vss     vss  nmos_lvt l=20n nfin=2   $ drives the logic input
Nbdp    dum     qb      vdd     vdd  pmos_lvt l=20n nfin=4   $ balances q and qb
Nbdn    dum     qb      vss     vss  nmos_lvt l=20n nfin=2   $ balances q and qb

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw1    clk     vss  {0.15f*wire_scale}
Cw2    inp     vss  {0.15f*wire_scale}
Cw3    inn     vss  {0.15f*wire_scale}
Cw4    out     vss  {0.15f*wire_scale}
Cw5    tail    vss  {0.15f*wire_scale}
Cw6    xp      vss  {0.15f*wire_scale}
Cw7    xn      vss  {0.15f*wire_scale}
Cw8    outp    vss  {0.15f*wire_scale}
Cw9    outn    vss  {0.15f*wire_scale}
Cw10   set     vss  {0.15f*wire_scale}
Cw11   rst     vss  {0.15f*wire_scale}
Cw12   q       vss  {0.15f*wire_scale}
Cw13   qb      vss  {0.15f*wire_scale}
Cw14   sam     vss  {0.15f*wire_scale}
Cw15   sbm     vss  {0.15f*wire_scale}
Cw16   dum     vss  {0.15f*wire_scale}
Cw17   clkb    vss  {0.15f*wire_scale}
Cw18   clkd    vss  {0.15f*wire_scale}

.ends comp_high
