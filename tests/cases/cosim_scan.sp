cosim_scan: lane_test through d_cosim on quarter-rate PRBS7
* ----------------------------------------------------------------------
* cosim_scan.sp  scanned error count of lane_test, generated
* ----------------------------------------------------------------------
* Written by python3 benches/cosim.py --case tests/cases/cosim_scan.sp.
* data_q is every fourth bit of PRBS7 with quarter-rate bits 50, 95, 100, 108
* inverted. The first comes while chk_en is low, so the scanned count
* is 3. lane_cosim.vvp must be built beside the deck.

vclk_q clk_q 0 pulse(0 1.2 0 50p 50p 1.950n 4n)
vdata_q data_q 0 pwl(
+ 0.0p 0.0000  2185.0p 0.0000  2235.0p 1.2000  10185.0p 1.2000  10235.0p 0.0000  22185.0p 0.0000
+ 22235.0p 1.2000  26185.0p 1.2000  26235.0p 0.0000  34185.0p 0.0000  34235.0p 1.2000  38185.0p 1.2000
+ 38235.0p 0.0000  46185.0p 0.0000  46235.0p 1.2000  54185.0p 1.2000  54235.0p 0.0000  58185.0p 0.0000
+ 58235.0p 1.2000  66185.0p 1.2000  66235.0p 0.0000  70185.0p 0.0000  70235.0p 1.2000  74185.0p 1.2000
+ 74235.0p 0.0000  78185.0p 0.0000  78235.0p 1.2000  86185.0p 1.2000  86235.0p 0.0000  90185.0p 0.0000
+ 90235.0p 1.2000  106185.0p 1.2000  106235.0p 0.0000  110185.0p 0.0000  110235.0p 1.2000  118185.0p 1.2000
+ 118235.0p 0.0000  130185.0p 0.0000  130235.0p 1.2000  138185.0p 1.2000  138235.0p 0.0000  142185.0p 0.0000
+ 142235.0p 1.2000  146185.0p 1.2000  146235.0p 0.0000  154185.0p 0.0000  154235.0p 1.2000  158185.0p 1.2000
+ 158235.0p 0.0000  162185.0p 0.0000  162235.0p 1.2000  174185.0p 1.2000  174235.0p 0.0000  178185.0p 0.0000
+ 178235.0p 1.2000  190185.0p 1.2000  190235.0p 0.0000  198185.0p 0.0000  198235.0p 1.2000  202185.0p 1.2000
+ 202235.0p 0.0000  214185.0p 0.0000  214235.0p 1.2000  218185.0p 1.2000  218235.0p 0.0000  222185.0p 0.0000
+ 222235.0p 1.2000  226185.0p 1.2000  226235.0p 0.0000  230185.0p 0.0000  230235.0p 1.2000  234185.0p 1.2000
+ 234235.0p 0.0000  238185.0p 0.0000  238235.0p 1.2000  266185.0p 1.2000  266235.0p 0.0000  290185.0p 0.0000
+ 290235.0p 1.2000  294185.0p 1.2000  294235.0p 0.0000  314185.0p 0.0000  314235.0p 1.2000  322185.0p 1.2000
+ 322235.0p 0.0000  338185.0p 0.0000  338235.0p 1.2000  342185.0p 1.2000  342235.0p 0.0000  346185.0p 0.0000
+ 346235.0p 1.2000  350185.0p 1.2000  350235.0p 0.0000  362185.0p 0.0000  362235.0p 1.2000  378185.0p 1.2000
+ 378235.0p 0.0000  382185.0p 0.0000  382235.0p 1.2000  390185.0p 1.2000  390235.0p 0.0000  410185.0p 0.0000
+ 410235.0p 1.2000  418185.0p 1.2000  418235.0p 0.0000  426185.0p 0.0000  426235.0p 1.2000  434185.0p 1.2000
+ 434235.0p 0.0000  442185.0p 0.0000  442235.0p 1.2000  446185.0p 1.2000  446235.0p 0.0000  450185.0p 0.0000
+ 450235.0p 1.2000  454185.0p 1.2000  454235.0p 0.0000  462185.0p 0.0000  462235.0p 1.2000  482185.0p 1.2000
+ 482235.0p 0.0000  486185.0p 0.0000  486235.0p 1.2000)
cclk_q clk_q 0 10f
cdata_q data_q 0 10f

* lane logic, co-simulated in Icarus
vlane_rst_n lane_rst_n 0 pwl(
+ 0.0p 0.0000  5000.0p 0.0000  5050.0p 1.2000)
vlane_chk_en lane_chk_en 0 pwl(
+ 0.0p 0.0000  330000.0p 0.0000  330050.0p 1.2000  460000.0p 1.2000  460050.0p 0.0000)
vlane_scan_en lane_scan_en 0 pwl(
+ 0.0p 0.0000  472500.0p 0.0000  472550.0p 1.2000  487500.0p 1.2000  487550.0p 0.0000)
vlane_scan_clk scan_clk 0 pwl(
+ 0.0p 0.0000  472000.0p 0.0000  472050.0p 1.2000  473000.0p 1.2000  473050.0p 0.0000  474000.0p 0.0000
+ 474050.0p 1.2000  475000.0p 1.2000  475050.0p 0.0000  476000.0p 0.0000  476050.0p 1.2000  477000.0p 1.2000
+ 477050.0p 0.0000  478000.0p 0.0000  478050.0p 1.2000  479000.0p 1.2000  479050.0p 0.0000  480000.0p 0.0000
+ 480050.0p 1.2000  481000.0p 1.2000  481050.0p 0.0000  482000.0p 0.0000  482050.0p 1.2000  483000.0p 1.2000
+ 483050.0p 0.0000  484000.0p 0.0000  484050.0p 1.2000  485000.0p 1.2000  485050.0p 0.0000  486000.0p 0.0000
+ 486050.0p 1.2000  487000.0p 1.2000  487050.0p 0.0000)
alane_in [lane_rst_n clk_q data_q lane_chk_en scan_clk lane_scan_en] [lane_d_rst_n lane_d_clk_q lane_d_data_q lane_d_chk_en lane_d_scan_clk lane_d_scan_en] lane_adc
.model lane_adc adc_bridge in_low=0.6000 in_high=0.6000 rise_delay=1e-12 fall_delay=1e-12
alane [lane_d_rst_n lane_d_clk_q lane_d_data_q lane_d_chk_en lane_d_scan_clk lane_d_scan_en] [lane_d_scan_out lane_d_div64_out] lane_logic
.model lane_logic d_cosim simulation="ivlng" sim_args=["lane_cosim.vvp"] delay=1e-12
alane_out [lane_d_scan_out lane_d_div64_out] [scan_out div64_out] lane_dac
.model lane_dac dac_bridge out_low=0 out_high=1.2000 out_undef=0.6000 t_rise=20e-12 t_fall=20e-12

.control
set num_threads=1
tran 10p 490n
wrdata cosim_scan.txt v(scan_clk) v(scan_out) v(div64_out)
quit
.endc
.end
