* ----------------------------------------------------------------------
* qrate.sp  quarter-rate clock and data interface
* ----------------------------------------------------------------------
.subckt qrate ckp ckn rdp rdn clk_q data_q vbn vdd vss

* ----------------------------------------------------------------------
* MCML divide by 2
* ----------------------------------------------------------------------
xdiv halfn half ckp        ckn  half halfn vbn vdd vss mcml_dff
xwh  half  vss  cparasitic c=3f
xwhn halfn vss  cparasitic c=3f

* ----------------------------------------------------------------------
* Conversion to CMOS
* ----------------------------------------------------------------------
xclock half  halfn c500       vbn  vdd vss mcml2cmos
xdata  rdp   rdn   rdata      vbn  vdd vss mcml2cmos
xwc    c500  vss   cparasitic c=5f
xwd    rdata vss   cparasitic c=5f

* ----------------------------------------------------------------------
* CMOS divide by 2, rising edge of c500
* ----------------------------------------------------------------------
* local clock
* c500 itself drives the NMOS side of the gates, which saves one
* inverter of clock delay and keeps the capture inside the data bit.
xd1n dckb c500 vss vss sg13_lv_nmos w=0.6u l=0.13u  $ drives four TG gates
xd1p dckb c500 vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ as xd1n

* master, open while c500 is low
xd3n dfb dckb dma vss sg13_lv_nmos w=0.4u l=0.13u  $ TG, 1 GHz at ss_hot
xd3p dfb c500 dma vdd sg13_lv_pmos w=0.8u l=0.13u  $ as xd3n
xd4n dmb dma  vss vss sg13_lv_nmos w=0.4u l=0.13u  $ master inverter
xd4p dmb dma  vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ as xd4n
xd5n dmc dmb  vss vss sg13_lv_nmos w=0.3u l=0.13u  $ keeper, weak
xd5p dmc dmb  vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ as xd5n
xd6n dmc c500 dma vss sg13_lv_nmos w=0.3u l=0.13u  $ keeper TG
xd6p dmc dckb dma vdd sg13_lv_pmos w=0.3u l=0.13u  $ as xd6n

* slave, open while c500 is high
xd7n  dmb c500 dsa vss sg13_lv_nmos w=0.4u l=0.13u  $ TG
xd7p  dmb dckb dsa vdd sg13_lv_pmos w=0.8u l=0.13u  $ as xd7n
xd8n  dsb dsa  vss vss sg13_lv_nmos w=0.4u l=0.13u  $ slave inverter
xd8p  dsb dsa  vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ as xd8n
xd9n  dsc dsb  vss vss sg13_lv_nmos w=0.3u l=0.13u  $ keeper, weak
xd9p  dsc dsb  vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ as xd9n
xd10n dsc dckb dsa vss sg13_lv_nmos w=0.3u l=0.13u  $ keeper TG
xd10p dsc c500 dsa vdd sg13_lv_pmos w=0.3u l=0.13u  $ as xd10n

* feedback and clk_q driver
xd11n dfb   dsb vss vss sg13_lv_nmos w=0.6u l=0.13u  $ inverted output back to the master
xd11p dfb   dsb vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ as xd11n
xd12n clk_q dfb vss vss sg13_lv_nmos w=2u   l=0.13u  $ 10 fF load
xd12p clk_q dfb vdd vdd sg13_lv_pmos w=4u   l=0.13u  $ as xd12n

* ----------------------------------------------------------------------
* Capture flop, falling edge of clk_q
* ----------------------------------------------------------------------
* The capture clock is taken from the divider output beside the clk_q
* driver, so that the capture is early in the bit while data_q still
* moves only after clk_q has fallen.
xc1n cck  dsb vss vss sg13_lv_nmos w=0.6u l=0.13u  $ drives four TG gates
xc1p cck  dsb vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ as xc1n
xc2n cckb cck vss vss sg13_lv_nmos w=0.6u l=0.13u  $ drives four TG gates
xc2p cckb cck vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ as xc2n

* master, open while clk_q is high
xc3n rdata cckb cma vss sg13_lv_nmos w=0.4u l=0.13u  $ TG
xc3p rdata cck  cma vdd sg13_lv_pmos w=0.8u l=0.13u  $ as xc3n
xc4n cmb   cma  vss vss sg13_lv_nmos w=0.4u l=0.13u  $ master inverter
xc4p cmb   cma  vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ as xc4n
xc5n cmc   cmb  vss vss sg13_lv_nmos w=0.3u l=0.13u  $ keeper, weak
xc5p cmc   cmb  vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ as xc5n
xc6n cmc   cck  cma vss sg13_lv_nmos w=0.3u l=0.13u  $ keeper TG
xc6p cmc   cckb cma vdd sg13_lv_pmos w=0.3u l=0.13u  $ as xc6n

* slave, open while clk_q is low
xc7n  cmb cck  csa vss sg13_lv_nmos w=0.4u l=0.13u  $ TG
xc7p  cmb cckb csa vdd sg13_lv_pmos w=0.8u l=0.13u  $ as xc7n
xc8n  csb csa  vss vss sg13_lv_nmos w=0.4u l=0.13u  $ slave inverter
xc8p  csb csa  vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ as xc8n
xc9n  csc csb  vss vss sg13_lv_nmos w=0.3u l=0.13u  $ keeper, weak
xc9p  csc csb  vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ as xc9n
xc10n csc cckb csa vss sg13_lv_nmos w=0.3u l=0.13u  $ keeper TG
xc10p csc cck  csa vdd sg13_lv_pmos w=0.3u l=0.13u  $ as xc10n

* data_q driver
xc11n cdb    csb vss vss sg13_lv_nmos w=0.6u l=0.13u  $ buffer, first stage
xc11p cdb    csb vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ as xc11n
xc12n data_q cdb vss vss sg13_lv_nmos w=2u   l=0.13u  $ 10 fF load
xc12p data_q cdb vdd vdd sg13_lv_pmos w=4u   l=0.13u  $ as xc12n

.ends qrate
