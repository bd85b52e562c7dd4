* column line of the column top without the storage array, the bank and the register. Each row's
* unit sits directly on its line a, so a product follows x outside calibration and force in it.
xphase clk en rst drive foot pre settle latch vdd 0 phase_generator
xreset rst line 0 reset_switch

xrow0 x0 f0 cal drive ra0 rb0 vdd 0 row_driver
xunit0 line ra0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow1 x1 f1 cal drive ra1 rb1 vdd 0 row_driver
xunit1 line ra1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow2 x2 f2 cal drive ra2 rb2 vdd 0 row_driver
xunit2 line ra2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow3 x3 f3 cal drive ra3 rb3 vdd 0 row_driver
xunit3 line ra3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow4 x4 f4 cal drive ra4 rb4 vdd 0 row_driver
xunit4 line ra4 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow5 x5 f5 cal drive ra5 rb5 vdd 0 row_driver
xunit5 line ra5 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow6 x6 f6 cal drive ra6 rb6 vdd 0 row_driver
xunit6 line ra6 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow7 x7 f7 cal drive ra7 rb7 vdd 0 row_driver
xunit7 line ra7 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow8 x8 f8 cal drive ra8 rb8 vdd 0 row_driver
xunit8 line ra8 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow9 x9 f9 cal drive ra9 rb9 vdd 0 row_driver
xunit9 line ra9 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow10 x10 f10 cal drive ra10 rb10 vdd 0 row_driver
xunit10 line ra10 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow11 x11 f11 cal drive ra11 rb11 vdd 0 row_driver
xunit11 line ra11 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow12 x12 f12 cal drive ra12 rb12 vdd 0 row_driver
xunit12 line ra12 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow13 x13 f13 cal drive ra13 rb13 vdd 0 row_driver
xunit13 line ra13 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow14 x14 f14 cal drive ra14 rb14 vdd 0 row_driver
xunit14 line ra14 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrow15 0 half cal drive ra15 rb15 vdd 0 row_driver
xunit15 line ra15 sky130_fd_pr__cap_mim_m3_1 w=7.734 l=7.734

xbias drive line vdd 0 bias_array
xoffset o6 o5 o4 o3 o2 o1 o0 ohalf drive line vdd 0 offset_dac
xgain g4 g3 g2 g1 g0 ghalf gquarter drive rst line vdd 0 gain_dac

* wire loads of the column top
cw_line line 0 200f
cw_drive drive 0 200f
cw_rst rst 0 20f
