* ----------------------------------------------------------------------------
* pll_core.spice  --  S-band integer-N PLL top level
* ----------------------------------------------------------------------------
.subckt pll_core vdd vss ref_in ibias vcal lo_p lo_n ref_ck div10
+ band0 band1 band2 band3 hold div_rst

* ----------------------------------------------------------------------------
* Reference, bias and logic inputs
* ----------------------------------------------------------------------------
xref    ref_in ref_ck vdd vss                                refbuf
xbias   ibias ib_vco ib_buf ib_div2 ib_cml ib_cp vdd vss     bias

xlb0    bit0 band0 vdd vss                                   sg13g2_buf_2
xlb1    bit1 band1 vdd vss                                   sg13g2_buf_2
xlb2    bit2 band2 vdd vss                                   sg13g2_buf_2
xlb3    bit3 band3 vdd vss                                   sg13g2_buf_2
xlhold  hold_in hold vdd vss                                 sg13g2_buf_2
xldrst  div_rst_in div_rst vdd vss                           sg13g2_buf_2

* ----------------------------------------------------------------------------
* Phase detector, pump and filter
* ----------------------------------------------------------------------------
xpfd    ref_ck fb hold_in up upb dn dnb vdd vss              pfd
xcp     up upb dn dnb vcp ib_cp vdd vss                      cp
xlpf    vcp vc2 vctrl vss                                    lpf
xhold   hold_in vcal vctrl vc2 vdd vss                       vhold

* ----------------------------------------------------------------------------
* Oscillator and output buffer
* ----------------------------------------------------------------------------
xvco    tank_p tank_n vctrl bit0 bit1 bit2 bit3 ib_vco vdd vss  vco_core
xind    tank_p tank_n                                        vco_ind
xbuf    tank_p tank_n lo_p lo_n ib_buf vdd vss               vco_buf

* ----------------------------------------------------------------------------
* Feedback divider
* ----------------------------------------------------------------------------
xdiv2   lo_p lo_n half_p half_n ib_div2 vdd vss              div2
xconv   half_p half_n half ib_cml vdd vss                    cml2cmos
xdiv5a  half div_rst_in div10 vdd vss                        div5
xdiv5b  div10 div_rst_in fb vdd vss                          div5

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------
xdecap  vdd vss                                              decap

.ends pll_core
