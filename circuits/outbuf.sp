* ---------------------------------------------------------------------------
* outbuf.sp  Tapered clock buffer into the output fanout
* ---------------------------------------------------------------------------

.subckt outbuf vdd vss in out

Np1  b1  in  vdd vdd pmos_lvt l=20n nfin=2    $ light load on vco_out
Nn1  b1  in  vss vss nmos_lvt l=20n nfin=2    $ light load on vco_out
Np2  b2  b1  vdd vdd pmos_lvt l=20n nfin=4    $ taper of about 2.5
Nn2  b2  b1  vss vss nmos_lvt l=20n nfin=4    $ taper of about 2.5
Np3  b3  b2  vdd vdd pmos_lvt l=20n nfin=10   $ taper of about 2.5
Nn3  b3  b2  vss vss nmos_lvt l=20n nfin=10   $ taper of about 2.5
Np4  out b3  vdd vdd pmos_lvt l=20n nfin=24   $ four INVx8 inputs and 4 fF of wire
Nn4  out b3  vss vss nmos_lvt l=20n nfin=24   $ four INVx8 inputs and 4 fF of wire

* wire load
Cb1  b1 vss {0.15f*wire_scale}
Cb2  b2 vss {0.15f*wire_scale}
Cb3  b3 vss {0.15f*wire_scale}

.ends outbuf
