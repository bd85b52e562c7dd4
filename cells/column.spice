.subckt column clk en x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wdata wen cal force0 force1 force2 force3 force4 force5 force6 force7 force8 force9 force10 force11 force12 force13 force14 half o6 o5 o4 o3 o2 o1 o0 ohalf g4 g3 g2 g1 g0 ghalf gquarter bow0 bow1 bow2 bow3 b3 b2 b1 b0 q3 q2 q1 q0 line vdd vss
* phases and line reset
xphase clk en rst drive foot pre settle latch vdd vss phase_generator
xreset rst line vss reset_switch

* storage access
xwrite wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wdata wen word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 bl blb vdd vss write_drivers

* compute rows
xrow0 x0 force0 cal drive ra0 rb0 vdd vss row_driver
xcell0 word0 bl blb ra0 rb0 line vdd vss bitcell
xrow1 x1 force1 cal drive ra1 rb1 vdd vss row_driver
xcell1 word1 bl blb ra1 rb1 line vdd vss bitcell
xrow2 x2 force2 cal drive ra2 rb2 vdd vss row_driver
xcell2 word2 bl blb ra2 rb2 line vdd vss bitcell
xrow3 x3 force3 cal drive ra3 rb3 vdd vss row_driver
xcell3 word3 bl blb ra3 rb3 line vdd vss bitcell
xrow4 x4 force4 cal drive ra4 rb4 vdd vss row_driver
xcell4 word4 bl blb ra4 rb4 line vdd vss bitcell
xrow5 x5 force5 cal drive ra5 rb5 vdd vss row_driver
xcell5 word5 bl blb ra5 rb5 line vdd vss bitcell
xrow6 x6 force6 cal drive ra6 rb6 vdd vss row_driver
xcell6 word6 bl blb ra6 rb6 line vdd vss bitcell
xrow7 x7 force7 cal drive ra7 rb7 vdd vss row_driver
xcell7 word7 bl blb ra7 rb7 line vdd vss bitcell
xrow8 x8 force8 cal drive ra8 rb8 vdd vss row_driver
xcell8 word8 bl blb ra8 rb8 line vdd vss bitcell
xrow9 x9 force9 cal drive ra9 rb9 vdd vss row_driver
xcell9 word9 bl blb ra9 rb9 line vdd vss bitcell
xrow10 x10 force10 cal drive ra10 rb10 vdd vss row_driver
xcell10 word10 bl blb ra10 rb10 line vdd vss bitcell
xrow11 x11 force11 cal drive ra11 rb11 vdd vss row_driver
xcell11 word11 bl blb ra11 rb11 line vdd vss bitcell
xrow12 x12 force12 cal drive ra12 rb12 vdd vss row_driver
xcell12 word12 bl blb ra12 rb12 line vdd vss bitcell
xrow13 x13 force13 cal drive ra13 rb13 vdd vss row_driver
xcell13 word13 bl blb ra13 rb13 line vdd vss bitcell
xrow14 x14 force14 cal drive ra14 rb14 vdd vss row_driver
xcell14 word14 bl blb ra14 rb14 line vdd vss bitcell

* half row, calibration only
xrow15 vss half cal drive ra15 rb15 vdd vss row_driver
xcell15 word15 bl blb ra15 rb15 line vdd vss bitcell side=7.734

* bias and trims
xbias drive line vdd vss bias_array
xoffset o6 o5 o4 o3 o2 o1 o0 ohalf drive line vdd vss offset_dac
xgain g4 g3 g2 g1 g0 ghalf gquarter drive rst line vdd vss gain_dac

* quantizer
xbank line foot pre settle latch tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 bow0 bow1 bow2 bow3 vdd vss comparator_bank
xencoder tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 b3 b2 b1 b0 vdd vss encoder
xregister clk b3 b2 b1 b0 q3 q2 q1 q0 vdd vss code_register

* wire loads, kit typical interconnect: met4 line spine and met2 control runs of about 900 um,
* met2 bit lines of about 230 um, fringe 0.108 fF/um a side dominating
cw_line line vss 200f
cw_drive drive vss 200f
cw_foot foot vss 60f
cw_settle settle vss 60f
cw_latch latch vss 60f
cw_rst rst vss 20f
cw_bl bl vss 50f
cw_blb blb vss 50f

* rail decoupling, 20 pF of nfet gate (480 x 5 um2, about 3000 um2 drawn). A larger one leaves
* the rail recovering through 5 ohm after the plates are driven, and the line, which follows the
* rail, misses 0.05 LSB at 3 ns: 0.10 LSB with 40 pF and 0.64 LSB with 150 pF at gain 31
xdecap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=480 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends
