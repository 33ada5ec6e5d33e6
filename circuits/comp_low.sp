* ---------------------------------------------------------------------------
* comp_low.sp  StrongARM comparator, PMOS pair, with SR latch
* ---------------------------------------------------------------------------

.subckt comp_low vdd vss clk inp inn out

* ---------------------------------------------------------------------------
* Clock buffer
* ---------------------------------------------------------------------------
* The tail and reset gates hang on a local buffer, so the shared reference
* net sees three fins and little of the latch's clock feedthrough.
Nc1p    clkn    clk     vdd     vdd  pmos_lvt l=20n nfin=2   $ small load on the shared clock
Nc1n    clkn    clk     vss     vss  nmos_lvt l=20n nfin=1   $ small load on the shared clock
Nc2p    clkd    clkn    vdd     vdd  pmos_lvt l=20n nfin=4   $ taper, fan-out of three
Nc2n    clkd    clkn    vss     vss  nmos_lvt l=20n nfin=2   $ taper, fan-out of three
Nckp    clkb    clkd    vdd     vdd  pmos_lvt l=20n nfin=8   $ drives 12 fins of tail and reset
Nckn    clkb    clkd    vss     vss  nmos_lvt l=20n nfin=4   $ drives 12 fins of tail and reset

* ---------------------------------------------------------------------------
* StrongARM latch
* ---------------------------------------------------------------------------
Ntail   tail    clkb    vdd     vdd  pmos_lvt l=20n nfin=4   $ small tail, for gain before the latch

* input pair, forty devices a side
* Each side is 40 separate devices, so their threshold offsets average to
* 1.6 mV sigma, 2.2 mV across the pair. At the lock tap (0.30 vdd) the pair
* sees a large gate drive, so the tail is kept at 4 fins. The pair then
* integrates longer before the latch fires, which lowers the share of the
* latch's offset seen at the input.
Nip0    xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip1    xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip2    xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip3    xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip4    xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip5    xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip6    xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip7    xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip8    xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip9    xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip10   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip11   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip12   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip13   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip14   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip15   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip16   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip17   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip18   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip19   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip20   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip21   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip22   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip23   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip24   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip25   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip26   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip27   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip28   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip29   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip30   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip31   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip32   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip33   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip34   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip35   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip36   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip37   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip38   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nip39   xp      inp     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin0    xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin1    xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin2    xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin3    xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin4    xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin5    xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin6    xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin7    xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin8    xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin9    xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin10   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin11   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin12   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin13   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin14   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin15   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin16   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin17   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin18   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin19   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin20   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin21   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin22   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin23   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin24   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin25   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin26   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin27   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin28   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin29   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin30   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin31   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin32   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin33   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin34   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin35   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin36   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin37   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin38   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nin39   xn      inn     tail    vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset

* cross-coupled pair, eight devices a side
* About a quarter of this pair's offset reaches the input at the lock tap,
* so it is paralleled like the input pair.
Nlp0    outn    outp    xp      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp1    outn    outp    xp      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp2    outn    outp    xp      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp3    outn    outp    xp      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp4    outn    outp    xp      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp5    outn    outp    xp      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp6    outn    outp    xp      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp7    outn    outp    xp      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nln0    outp    outn    xn      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nln1    outp    outn    xn      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nln2    outp    outn    xn      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nln3    outp    outn    xn      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nln4    outp    outn    xn      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nln5    outp    outn    xn      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nln6    outp    outn    xn      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nln7    outp    outn    xn      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
* The loads stay at two a side. Their offset reaches the input in
* proportion to their width, so paralleling them raises it.
Nqp0    outn    outp    vss     vss  nmos_lvt l=20n nfin=2   $ regenerative load, two a side
Nqp1    outn    outp    vss     vss  nmos_lvt l=20n nfin=2   $ regenerative load, two a side
Nqn0    outp    outn    vss     vss  nmos_lvt l=20n nfin=2   $ regenerative load, two a side
Nqn1    outp    outn    vss     vss  nmos_lvt l=20n nfin=2   $ regenerative load, two a side

* discharge while clk is low
Nrop    outp    clkb    vss     vss  nmos_lvt l=20n nfin=2   $ reset within half a cycle
Nron    outn    clkb    vss     vss  nmos_lvt l=20n nfin=2   $ reset within half a cycle
Nrxp    xp      clkb    vss     vss  nmos_lvt l=20n nfin=2   $ clears the pair's memory
Nrxn    xn      clkb    vss     vss  nmos_lvt l=20n nfin=2   $ clears the pair's memory

* ---------------------------------------------------------------------------
* Set-reset latch
* ---------------------------------------------------------------------------
* The latch outputs see only these inverters. Driving the set-reset gates
* directly loads them by state and gave 15 mV of hysteresis.
Nisp    set     outp    vdd     vdd  pmos_lvt l=20n nfin=2   $ equal load on both sides
Nisn    set     outp    vss     vss  nmos_lvt l=20n nfin=1   $ equal load on both sides
Nirp    rst     outn    vdd     vdd  pmos_lvt l=20n nfin=2   $ equal load on both sides
Nirn    rst     outn    vss     vss  nmos_lvt l=20n nfin=1   $ equal load on both sides

* NAND pair on the active-low inverted outputs
Nsa1    q       set     vdd     vdd  pmos_lvt l=20n nfin=2   $ NAND pull-up
Nsa2    q       qb      vdd     vdd  pmos_lvt l=20n nfin=2   $ NAND pull-up
Nsa3    q       set     sam     vss  nmos_lvt l=20n nfin=2   $ NAND stack
Nsa4    sam     qb      vss     vss  nmos_lvt l=20n nfin=2   $ NAND stack
Nsb1    qb      rst     vdd     vdd  pmos_lvt l=20n nfin=2   $ NAND pull-up
Nsb2    qb      q       vdd     vdd  pmos_lvt l=20n nfin=2   $ NAND pull-up
Nsb3    qb      rst     sbm     vss  nmos_lvt l=20n nfin=2   $ NAND stack
Nsb4    sbm     q       vss     vss  nmos_lvt l=20n nfin=2   $ NAND stack

* output buffer, with a matching dummy
Nbop    out     qb      vdd     vdd  pmos_lvt l=20n nfin=4   $ drives the logic input
Nbon    out     qb      vss     vss  nmos_lvt l=20n nfin=2   $ drives the logic input
Nbdp    dum     q       vdd     vdd  pmos_lvt l=20n nfin=4   $ balances q and qb
Nbdn    dum     q       vss     vss  nmos_lvt l=20n nfin=2   $ balances q and qb

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw1    clk     vss  {0.15f*wire_scale}
Cw2    inp     vss  {0.15f*wire_scale}
Cw3    inn     vss  {0.15f*wire_scale}
Cw4    out     vss  {0.15f*wire_scale}
Cw5    clkb    vss  {0.15f*wire_scale}
Cw6    tail    vss  {0.15f*wire_scale}
Cw7    xp      vss  {0.15f*wire_scale}
Cw8    xn      vss  {0.15f*wire_scale}
Cw9    outp    vss  {0.15f*wire_scale}
Cw10   outn    vss  {0.15f*wire_scale}
Cw11   set     vss  {0.15f*wire_scale}
Cw12   rst     vss  {0.15f*wire_scale}
Cw13   q       vss  {0.15f*wire_scale}
Cw14   qb      vss  {0.15f*wire_scale}
Cw15   sam     vss  {0.15f*wire_scale}
Cw16   sbm     vss  {0.15f*wire_scale}
Cw17   dum     vss  {0.15f*wire_scale}
Cw18   clkn    vss  {0.15f*wire_scale}
Cw19   clkd    vss  {0.15f*wire_scale}

.ends comp_low
