* ---------------------------------------------------------------------------
* div2.sp  TSPC divide-by-2 for the ring output
* ---------------------------------------------------------------------------

.subckt div2 vdd vss clk q qb

* stage 1, transparent while clk is low
Np1  a1 s3  vdd vdd pmos_lvt l=20n nfin=2     $ series pair, matches one pull-down fin
Np2  s1 clk a1  vdd pmos_lvt l=20n nfin=2     $ series pair, matches one pull-down fin
Nn1  s1 s3  vss vss nmos_lvt l=20n nfin=1     $ only discharges s1, light clk-high fight

* stage 2, precharged while clk is low
Np3  s2 clk vdd vdd pmos_lvt l=20n nfin=2     $ precharge within half a 12 GHz cycle
Nn2  s2 s1  a2  vss nmos_lvt l=20n nfin=2     $ stacked evaluate, two fins each
Nn3  a2 clk vss vss nmos_lvt l=20n nfin=2     $ stacked evaluate, two fins each

* stage 3, holds while clk is low
Np4  s3 s2  vdd vdd pmos_lvt l=20n nfin=2     $ drives feedback and output inverter
Nn4  s3 clk a3  vss nmos_lvt l=20n nfin=2     $ stacked pull-down, two fins each
Nn5  a3 s2  vss vss nmos_lvt l=20n nfin=2     $ stacked pull-down, two fins each

* outputs
Np5  q  s3  vdd vdd pmos_lvt l=20n nfin=2     $ drives counter clock pins
Nn6  q  s3  vss vss nmos_lvt l=20n nfin=2     $ drives counter clock pins
Np6  qb q   vdd vdd pmos_lvt l=20n nfin=2     $ complement, same drive as q
Nn7  qb q   vss vss nmos_lvt l=20n nfin=2     $ complement, same drive as q

* wire load
Ca1  a1 vss {0.15f*wire_scale}
Cs1  s1 vss {0.15f*wire_scale}
Ca2  a2 vss {0.15f*wire_scale}
Cs2  s2 vss {0.15f*wire_scale}
Ca3  a3 vss {0.15f*wire_scale}
Cs3  s3 vss {0.15f*wire_scale}

.ends div2
