* ---------------------------------------------------------------------------
* counter.sp  Divide-by-4, 5, 6 or 8 counter for the feedback clock
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Static master-slave flip-flop on shared clock phases
* ---------------------------------------------------------------------------
* qb is the slave's storage node. Use it only as a gate input, never as the
* data side of a pass gate, to avoid charge sharing into the stored level.

.subckt counter_dff vdd vss d cn cp q qb

* master, transparent while clk is low
Nnm    d   cn  m   vss nmos_lvt l=20n nfin=1    $ pass gate, minimum
Npm    d   cp  m   vdd pmos_lvt l=20n nfin=1    $ pass gate, minimum
Npmb   mb  m   vdd vdd pmos_lvt l=20n nfin=1    $ drives slave pass gate only
Nnmb   mb  m   vss vss nmos_lvt l=20n nfin=1    $ drives slave pass gate only
Npmk1  mk1 mb  vdd vdd pmos_lvt l=20n nfin=1    $ clocked keeper, minimum
Npmk2  m   cn  mk1 vdd pmos_lvt l=20n nfin=1    $ clocked keeper, minimum
Nnmk2  m   cp  mk2 vss nmos_lvt l=20n nfin=1    $ clocked keeper, minimum
Nnmk1  mk2 mb  vss vss nmos_lvt l=20n nfin=1    $ clocked keeper, minimum

* slave, transparent while clk is high
Nns    mb  cp  qb  vss nmos_lvt l=20n nfin=1    $ pass gate, minimum
Nps    mb  cn  qb  vdd pmos_lvt l=20n nfin=1    $ pass gate, minimum
Npq    q   qb  vdd vdd pmos_lvt l=20n nfin=2    $ fanout of up to six gates
Nnq    q   qb  vss vss nmos_lvt l=20n nfin=2    $ fanout of up to six gates
Npsk1  sk1 q   vdd vdd pmos_lvt l=20n nfin=1    $ clocked keeper, minimum
Npsk2  qb  cp  sk1 vdd pmos_lvt l=20n nfin=1    $ clocked keeper, minimum
Nnsk2  qb  cn  sk2 vss nmos_lvt l=20n nfin=1    $ clocked keeper, minimum
Nnsk1  sk2 q   vss vss nmos_lvt l=20n nfin=1    $ clocked keeper, minimum

* wire load
Cm     m   vss {0.15f*wire_scale}
Cmb    mb  vss {0.15f*wire_scale}
Cmk1   mk1 vss {0.15f*wire_scale}
Cmk2   mk2 vss {0.15f*wire_scale}
Csk1   sk1 vss {0.15f*wire_scale}
Csk2   sk2 vss {0.15f*wire_scale}

.ends counter_dff

* ---------------------------------------------------------------------------
* Output flip-flop, q drives the feedback line
* ---------------------------------------------------------------------------

.subckt counter_dffo vdd vss d cn cp q qb

* master, transparent while clk is low
Nnm    d   cn  m   vss nmos_lvt l=20n nfin=1    $ pass gate, minimum
Npm    d   cp  m   vdd pmos_lvt l=20n nfin=1    $ pass gate, minimum
Npmb   mb  m   vdd vdd pmos_lvt l=20n nfin=1    $ drives slave pass gate only
Nnmb   mb  m   vss vss nmos_lvt l=20n nfin=1    $ drives slave pass gate only
Npmk1  mk1 mb  vdd vdd pmos_lvt l=20n nfin=1    $ clocked keeper, minimum
Npmk2  m   cn  mk1 vdd pmos_lvt l=20n nfin=1    $ clocked keeper, minimum
Nnmk2  m   cp  mk2 vss nmos_lvt l=20n nfin=1    $ clocked keeper, minimum
Nnmk1  mk2 mb  vss vss nmos_lvt l=20n nfin=1    $ clocked keeper, minimum

* slave, transparent while clk is high
Nns    mb  cp  qb  vss nmos_lvt l=20n nfin=1    $ pass gate, minimum
Nps    mb  cn  qb  vdd pmos_lvt l=20n nfin=1    $ pass gate, minimum
Npq    q   qb  vdd vdd pmos_lvt l=20n nfin=3    $ 1 fF of wire and the PFD input
Nnq    q   qb  vss vss nmos_lvt l=20n nfin=3    $ 1 fF of wire and the PFD input
Npsk1  sk1 q   vdd vdd pmos_lvt l=20n nfin=1    $ clocked keeper, minimum
Npsk2  qb  cp  sk1 vdd pmos_lvt l=20n nfin=1    $ clocked keeper, minimum
Nnsk2  qb  cn  sk2 vss nmos_lvt l=20n nfin=1    $ clocked keeper, minimum
Nnsk1  sk2 q   vss vss nmos_lvt l=20n nfin=1    $ clocked keeper, minimum

* wire load
Cm     m   vss {0.15f*wire_scale}
Cmb    mb  vss {0.15f*wire_scale}
Cmk1   mk1 vss {0.15f*wire_scale}
Cmk2   mk2 vss {0.15f*wire_scale}
Csk1   sk1 vss {0.15f*wire_scale}
Csk2   sk2 vss {0.15f*wire_scale}
Cqb    qb  vss {0.15f*wire_scale}

.ends counter_dffo

* ---------------------------------------------------------------------------
* Counter
* ---------------------------------------------------------------------------
* A 3-bit up counter clears on its terminal count, and the output flip-flop
* registers the inverse of that count, so out is low for one clk period in
* N/2 and its rising edge is one clock-to-q from clk at every ratio. States
* past the terminal count run on to 7 and wrap, so no state can hold the
* counter after an asynchronous ratio change.

.subckt counter vdd vss clk ratio0 ratio1 out

* clock phases
Npcn   cn   clk    vdd  vdd pmos_lvt l=20n nfin=2    $ 16 gate fins per phase
Nncn   cn   clk    vss  vss nmos_lvt l=20n nfin=2    $ 16 gate fins per phase
Npcp   cp   cn     vdd  vdd pmos_lvt l=20n nfin=2    $ 16 gate fins per phase
Nncp   cp   cn     vss  vss nmos_lvt l=20n nfin=2    $ 16 gate fins per phase

* ratio inverses
Npr0   r0b  ratio0 vdd  vdd pmos_lvt l=20n nfin=1    $ static select, minimum
Nnr0   r0b  ratio0 vss  vss nmos_lvt l=20n nfin=1    $ static select, minimum
Npr1   r1b  ratio1 vdd  vdd pmos_lvt l=20n nfin=1    $ static select, minimum
Nnr1   r1b  ratio1 vss  vss nmos_lvt l=20n nfin=1    $ static select, minimum

* state and output registers
Xs0    vdd vss n0  cn cp s0  s0b counter_dff
Xs1    vdd vss n1  cn cp s1  s1b counter_dff
Xs2    vdd vss n2  cn cp s2  s2b counter_dff
Xout   vdd vss tcb cn cp out ob  counter_dffo

* carry from s1 and s0
Npa1   a10b s1     vdd  vdd pmos_lvt l=20n nfin=1    $ nand2, minimum pull-up
Npa0   a10b s0     vdd  vdd pmos_lvt l=20n nfin=1    $ nand2, minimum pull-up
Nna1   a10b s1     xa   vss nmos_lvt l=20n nfin=2    $ nand2, stack of two
Nna0   xa   s0     vss  vss nmos_lvt l=20n nfin=2    $ nand2, stack of two
Npa    a10  a10b   vdd  vdd pmos_lvt l=20n nfin=1    $ two gate inputs
Nna    a10  a10b   vss  vss nmos_lvt l=20n nfin=1    $ two gate inputs

* terminal count with ratio1 low, at state 3 (N/2 = 4) or 4 (N/2 = 5)
Nnl1   tlb  ratio0 xl1  vss nmos_lvt l=20n nfin=2    $ stack of two
Nnl2   xl1  s2     vss  vss nmos_lvt l=20n nfin=2    $ stack of two
Nnl3   tlb  r0b    xl2  vss nmos_lvt l=20n nfin=3    $ stack of three
Nnl4   xl2  s1     xl3  vss nmos_lvt l=20n nfin=3    $ stack of three
Nnl5   xl3  s0     vss  vss nmos_lvt l=20n nfin=3    $ stack of three
Npl1   yl1  ratio0 vdd  vdd pmos_lvt l=20n nfin=2    $ stack of two
Npl2   yl1  s2     vdd  vdd pmos_lvt l=20n nfin=2    $ stack of two
Npl3   tlb  r0b    yl1  vdd pmos_lvt l=20n nfin=2    $ stack of two
Npl4   tlb  s1     yl1  vdd pmos_lvt l=20n nfin=2    $ stack of two
Npl5   tlb  s0     yl1  vdd pmos_lvt l=20n nfin=2    $ stack of two

* terminal count with ratio1 high, at state 5 (N/2 = 6) or 7 (N/2 = 8)
Nnh1   thb  s2     xh1  vss nmos_lvt l=20n nfin=3    $ stack of three
Nnh2   xh1  s0     xh2  vss nmos_lvt l=20n nfin=3    $ stack of three
Nnh3   xh2  s1     vss  vss nmos_lvt l=20n nfin=3    $ stack of three
Nnh4   xh2  r0b    vss  vss nmos_lvt l=20n nfin=3    $ stack of three
Nph1   thb  s2     vdd  vdd pmos_lvt l=20n nfin=1    $ single pull-up
Nph2   thb  s0     vdd  vdd pmos_lvt l=20n nfin=1    $ single pull-up
Nph3   yh1  s1     vdd  vdd pmos_lvt l=20n nfin=2    $ stack of two
Nph4   thb  r0b    yh1  vdd pmos_lvt l=20n nfin=2    $ stack of two

* terminal count select
Nnt1   tlb  r1b    tcb  vss nmos_lvt l=20n nfin=1    $ pass gate, static select
Npt1   tlb  ratio1 tcb  vdd pmos_lvt l=20n nfin=1    $ pass gate, static select
Nnt2   thb  ratio1 tcb  vss nmos_lvt l=20n nfin=1    $ pass gate, static select
Npt2   thb  r1b    tcb  vdd pmos_lvt l=20n nfin=1    $ pass gate, static select
Nptc   tc   tcb    vdd  vdd pmos_lvt l=20n nfin=2    $ three next-state gates
Nntc   tc   tcb    vss  vss nmos_lvt l=20n nfin=2    $ three next-state gates

* next s0, nor of tc and s0
Npn0a  yn0  tc     vdd  vdd pmos_lvt l=20n nfin=2    $ stack of two
Npn0b  n0   s0     yn0  vdd pmos_lvt l=20n nfin=2    $ stack of two
Nnn0a  n0   tc     vss  vss nmos_lvt l=20n nfin=1    $ single pull-down
Nnn0b  n0   s0     vss  vss nmos_lvt l=20n nfin=1    $ single pull-down

* next s1, s1 xor s0 unless tc
Nnn1a  n1   tc     vss  vss nmos_lvt l=20n nfin=1    $ single pull-down
Nnn1b  n1   s1     xn1a vss nmos_lvt l=20n nfin=2    $ stack of two
Nnn1c  xn1a s0     vss  vss nmos_lvt l=20n nfin=2    $ stack of two
Nnn1d  n1   s1b    xn1b vss nmos_lvt l=20n nfin=2    $ stack of two
Nnn1e  xn1b s0b    vss  vss nmos_lvt l=20n nfin=2    $ stack of two
Npn1a  yn1a tc     vdd  vdd pmos_lvt l=20n nfin=3    $ stack of three
Npn1b  yn1b s1     yn1a vdd pmos_lvt l=20n nfin=3    $ stack of three
Npn1c  yn1b s0     yn1a vdd pmos_lvt l=20n nfin=3    $ stack of three
Npn1d  n1   s1b    yn1b vdd pmos_lvt l=20n nfin=3    $ stack of three
Npn1e  n1   s0b    yn1b vdd pmos_lvt l=20n nfin=3    $ stack of three

* next s2, s2 xor carry unless tc
Nnn2a  n2   tc     vss  vss nmos_lvt l=20n nfin=1    $ single pull-down
Nnn2b  n2   s2     xn2a vss nmos_lvt l=20n nfin=2    $ stack of two
Nnn2c  xn2a a10    vss  vss nmos_lvt l=20n nfin=2    $ stack of two
Nnn2d  n2   s2b    xn2b vss nmos_lvt l=20n nfin=2    $ stack of two
Nnn2e  xn2b a10b   vss  vss nmos_lvt l=20n nfin=2    $ stack of two
Npn2a  yn2a tc     vdd  vdd pmos_lvt l=20n nfin=3    $ stack of three
Npn2b  yn2b s2     yn2a vdd pmos_lvt l=20n nfin=3    $ stack of three
Npn2c  yn2b a10    yn2a vdd pmos_lvt l=20n nfin=3    $ stack of three
Npn2d  n2   s2b    yn2b vdd pmos_lvt l=20n nfin=3    $ stack of three
Npn2e  n2   a10b   yn2b vdd pmos_lvt l=20n nfin=3    $ stack of three

* wire load
Ccn    cn   vss {0.15f*wire_scale}
Ccp    cp   vss {0.15f*wire_scale}
Cr0b   r0b  vss {0.15f*wire_scale}
Cr1b   r1b  vss {0.15f*wire_scale}
Cs0    s0   vss {0.15f*wire_scale}
Cs1    s1   vss {0.15f*wire_scale}
Cs2    s2   vss {0.15f*wire_scale}
Cs0b   s0b  vss {0.15f*wire_scale}
Cs1b   s1b  vss {0.15f*wire_scale}
Cs2b   s2b  vss {0.15f*wire_scale}
Cn0    n0   vss {0.15f*wire_scale}
Cn1    n1   vss {0.15f*wire_scale}
Cn2    n2   vss {0.15f*wire_scale}
Ca10b  a10b vss {0.15f*wire_scale}
Ca10   a10  vss {0.15f*wire_scale}
Cxa    xa   vss {0.15f*wire_scale}
Ctlb   tlb  vss {0.15f*wire_scale}
Cxl1   xl1  vss {0.15f*wire_scale}
Cxl2   xl2  vss {0.15f*wire_scale}
Cxl3   xl3  vss {0.15f*wire_scale}
Cyl1   yl1  vss {0.15f*wire_scale}
Cthb   thb  vss {0.15f*wire_scale}
Cxh1   xh1  vss {0.15f*wire_scale}
Cxh2   xh2  vss {0.15f*wire_scale}
Cyh1   yh1  vss {0.15f*wire_scale}
Ctcb   tcb  vss {0.15f*wire_scale}
Ctc    tc   vss {0.15f*wire_scale}
Cyn0   yn0  vss {0.15f*wire_scale}
Cxn1a  xn1a vss {0.15f*wire_scale}
Cxn1b  xn1b vss {0.15f*wire_scale}
Cyn1a  yn1a vss {0.15f*wire_scale}
Cyn1b  yn1b vss {0.15f*wire_scale}
Cxn2a  xn2a vss {0.15f*wire_scale}
Cxn2b  xn2b vss {0.15f*wire_scale}
Cyn2a  yn2a vss {0.15f*wire_scale}
Cyn2b  yn2b vss {0.15f*wire_scale}

.ends counter
