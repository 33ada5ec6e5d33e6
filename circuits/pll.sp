* ---------------------------------------------------------------------------
* pll.sp  Top level of the Tarvik PLL analog core
* ---------------------------------------------------------------------------

.subckt pll vdd vss ref wide settle preset band0 band1 band2 band3 ratio0 ratio1
+ pcode0 pcode1 pcode2 icode0 icode1 icode2 above below clkout

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
Xbias    vdd vss wide nbias pbias nref vmid vth_high vth_low                      bias
Xpfd     vdd vss ref fb up upb dn dnb                                             pfd
Xcpprop  vdd vss nref up upb dn dnb pcode0 pcode1 pcode2 vmid vprop               cp_prop
Xcpint   vdd vss nref up upb dn dnb icode0 icode1 icode2 preset vmid vint         cp_int
Xvco     vdd vss nref settle vprop vint vmid band0 band1 band2 band3 vco_out      vco
Xdiv2    vdd vss vco_out div_q div_qb                                             div2
Xcounter vdd vss div_q ratio0 ratio1 fb                                           counter
Xoutbuf  vdd vss vco_out clkout                                                   outbuf
Xcomphi  vdd vss ref vint vth_high above                                          comp_high
Xcomplo  vdd vss ref vth_low vint below                                           comp_low

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* between blocks
Cwfb     fb       vss {1f*wire_scale}
Cwup     up       vss {1f*wire_scale}
Cwupb    upb      vss {1f*wire_scale}
Cwdn     dn       vss {1f*wire_scale}
Cwdnb    dnb      vss {1f*wire_scale}
Cwvprop  vprop    vss {1f*wire_scale}
Cwvint   vint     vss {1f*wire_scale}
Cwdivq   div_q    vss {1f*wire_scale}
Cwdivqb  div_qb   vss {1f*wire_scale}
Cwabove  above    vss {1f*wire_scale}
Cwbelow  below    vss {1f*wire_scale}
Cwref    ref      vss {1f*wire_scale}

* control nets from the logic
Cwwide   wide     vss {1f*wire_scale}
Cwsettle settle   vss {1f*wire_scale}
Cwpreset preset   vss {1f*wire_scale}
Cwband0  band0    vss {1f*wire_scale}
Cwband1  band1    vss {1f*wire_scale}
Cwband2  band2    vss {1f*wire_scale}
Cwband3  band3    vss {1f*wire_scale}
Cwratio0 ratio0   vss {1f*wire_scale}
Cwratio1 ratio1   vss {1f*wire_scale}
Cwpcode0 pcode0   vss {1f*wire_scale}
Cwpcode1 pcode1   vss {1f*wire_scale}
Cwpcode2 pcode2   vss {1f*wire_scale}
Cwicode0 icode0   vss {1f*wire_scale}
Cwicode1 icode1   vss {1f*wire_scale}
Cwicode2 icode2   vss {1f*wire_scale}

* clock outputs and bias lines
Cwvco    vco_out  vss {2f*wire_scale}
Cwclk    clkout   vss {2f*wire_scale}
Cwnref   nref     vss {2f*wire_scale}
Cwnbias  nbias    vss {2f*wire_scale}
Cwpbias  pbias    vss {2f*wire_scale}
Cwvmid   vmid     vss {2f*wire_scale}
Cwthhi   vth_high vss {2f*wire_scale}
Cwthlo   vth_low  vss {2f*wire_scale}

.ends pll
