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
Nckp    clkb    clkd    vdd     vdd  pmos_lvt l=20n nfin=8   $ drives 32 fins of tail and reset
Nckn    clkb    clkd    vss     vss  nmos_lvt l=20n nfin=4   $ drives 32 fins of tail and reset

* ---------------------------------------------------------------------------
* StrongARM latch
* ---------------------------------------------------------------------------
Ntail   tail    clkb    vdd     vdd  pmos_lvt l=20n nfin=24  $ clocked tail, no bias port

* input pair, sixteen devices a side
* Each side is sixteen separate devices, so their threshold offsets average
* to 2.5 mV sigma and the pair stays under 15 mV at three sigma.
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

* cross-coupled pair
Nlp0    outn    outp    xp      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp1    outn    outp    xp      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp2    outn    outp    xp      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nlp3    outn    outp    xp      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nln0    outp    outn    xn      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nln1    outp    outn    xn      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nln2    outp    outn    xn      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nln3    outp    outn    xn      vdd  pmos_lvt l=20n nfin=2   $ paralleled for offset
Nqp0    outn    outp    vss     vss  nmos_lvt l=20n nfin=2   $ regenerative load
Nqp1    outn    outp    vss     vss  nmos_lvt l=20n nfin=2   $ regenerative load
Nqn0    outp    outn    vss     vss  nmos_lvt l=20n nfin=2   $ regenerative load
Nqn1    outp    outn    vss     vss  nmos_lvt l=20n nfin=2   $ regenerative load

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
