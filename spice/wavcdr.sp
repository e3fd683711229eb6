* ----------------------------------------------------------------------
* wavcdr.sp  1 Gb/s clock and data recovery macro, top level
* ----------------------------------------------------------------------
.subckt wavcdr vdd vss din_p din_n en test_en vctrl_force rclk rdata clk_q data_q

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
xbias   vdd vss ib_mcml ib_ring ib_conv ib_pump          bias
xmcmlb  ib_mcml vbn vdd vss                              mcml_bias

* ----------------------------------------------------------------------
* Phase detector, pump and filter
* ----------------------------------------------------------------------
xpd     din_p din_n ckp ckn upp upn dnp dnn rdp rdn vbn vdd vss   pd
xpump   upp upn dnp dnn vtn vtp vcp vctrl test_en ib_pump vdd vss pump
xfilter vctrl vss                                                 loop_filter
xforce  vctrl_force vctrl test_en vdd vss                         force_switch

* ----------------------------------------------------------------------
* Converter and ring
* ----------------------------------------------------------------------
xv2i    vctrl ib_conv vtn vtp vcp vdd vss                v2i
xringb  vctrl vtn vtp ib_ring vpl vcn vdd vss            vco_bias
xvco    vtn vcn vpl vbn en ckp ckn vdd vss               vco

* ----------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------
xrclk   ckp ckn rclk vbn vdd vss                         mcml2cmos
xrdata  rdp rdn rdata vbn vdd vss                        mcml2cmos
xqrate  ckp ckn rdp rdn clk_q data_q vbn vdd vss         qrate
xdecap  vdd vss                                          decap

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
* estimated from a 150 um by 100 um floor plan at about 0.1 fF/um
xw_ckp   ckp   vss cparasitic c=20f
xw_ckn   ckn   vss cparasitic c=20f
xw_upp   upp   vss cparasitic c=5f
xw_upn   upn   vss cparasitic c=5f
xw_dnp   dnp   vss cparasitic c=5f
xw_dnn   dnn   vss cparasitic c=5f
xw_rdp   rdp   vss cparasitic c=10f
xw_rdn   rdn   vss cparasitic c=10f
xw_vctrl vctrl vss cparasitic c=10f
xw_vbn   vbn   vss cparasitic c=30f
xw_vtn   vtn   vss cparasitic c=15f
xw_vtp   vtp   vss cparasitic c=10f
xw_vpl   vpl   vss cparasitic c=15f
xw_vcn   vcn   vss cparasitic c=15f
xw_dinp  din_p vss cparasitic c=10f
xw_dinn  din_n vss cparasitic c=10f

.ends wavcdr
