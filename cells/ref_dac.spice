* Reference DAC, 64-segment string and switch tree

* two-way tap selector
* Long NMOS switches: taps reach 0.63 V under a 1.08 V gate at the slow corner, and the
* length keeps the leakage of the off sibling small at the fast corner and 85 C.
.subckt ref_dac_select LOW HIGH PICK_LOW PICK_HIGH OUT GND
xlow LOW PICK_LOW OUT GND sg13_lv_nmos w=0.5u l=0.5u ng=1
xhigh HIGH PICK_HIGH OUT GND sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends ref_dac_select

* two segments and the bit 0 selector
* 3.2 um by 4.5 um of rhigh is about 2 kohm in 14.4 um2, enough area for the matching budget.
.subckt ref_dac_2 TOP BOT OUT N0 P0 GND
xrlow mid BOT GND rhigh w=3.2u l=4.5u b=0
xrhigh TOP mid GND rhigh w=3.2u l=4.5u b=0
xsel BOT mid N0 P0 OUT GND ref_dac_select
.ends ref_dac_2

* each level doubles the string below it
.subckt ref_dac_4 TOP BOT OUT N0 P0 N1 P1 GND
xlow mid BOT olow N0 P0 GND ref_dac_2
xhigh TOP mid ohigh N0 P0 GND ref_dac_2
xsel olow ohigh N1 P1 OUT GND ref_dac_select
.ends ref_dac_4

.subckt ref_dac_8 TOP BOT OUT N0 P0 N1 P1 N2 P2 GND
xlow mid BOT olow N0 P0 N1 P1 GND ref_dac_4
xhigh TOP mid ohigh N0 P0 N1 P1 GND ref_dac_4
xsel olow ohigh N2 P2 OUT GND ref_dac_select
.ends ref_dac_8

.subckt ref_dac_16 TOP BOT OUT N0 P0 N1 P1 N2 P2 N3 P3 GND
xlow mid BOT olow N0 P0 N1 P1 N2 P2 GND ref_dac_8
xhigh TOP mid ohigh N0 P0 N1 P1 N2 P2 GND ref_dac_8
xsel olow ohigh N3 P3 OUT GND ref_dac_select
.ends ref_dac_16

.subckt ref_dac_32 TOP BOT OUT N0 P0 N1 P1 N2 P2 N3 P3 N4 P4 GND
xlow mid BOT olow N0 P0 N1 P1 N2 P2 N3 P3 GND ref_dac_16
xhigh TOP mid ohigh N0 P0 N1 P1 N2 P2 N3 P3 GND ref_dac_16
xsel olow ohigh N4 P4 OUT GND ref_dac_select
.ends ref_dac_32

* whole converter, VREF at the top of the string and REF at the tap of the code
.subckt ref_dac VDDC GND VREF B5 B4 B3 B2 B1 B0 REF

* bit buffers, true and complement
* Bit 0 drives 64 gates and bit 5 only two, so the buffers shrink up the tree.
xbi0p nb0 B0 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xbi0n nb0 B0 GND GND sg13_lv_nmos w=1u l=0.13u ng=1
xbt0p pb0 nb0 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xbt0n pb0 nb0 GND GND sg13_lv_nmos w=1u l=0.13u ng=1
xbi1p nb1 B1 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xbi1n nb1 B1 GND GND sg13_lv_nmos w=1u l=0.13u ng=1
xbt1p pb1 nb1 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xbt1n pb1 nb1 GND GND sg13_lv_nmos w=1u l=0.13u ng=1
xbi2p nb2 B2 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xbi2n nb2 B2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xbt2p pb2 nb2 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xbt2n pb2 nb2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xbi3p nb3 B3 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xbi3n nb3 B3 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xbt3p pb3 nb3 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xbt3n pb3 nb3 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xbi4p nb4 B4 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xbi4n nb4 B4 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xbt4p pb4 nb4 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xbt4n pb4 nb4 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xbi5p nb5 B5 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xbi5n nb5 B5 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xbt5p pb5 nb5 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xbt5n pb5 nb5 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1

* string halves and the bit 5 selector
xlow mid GND olow nb0 pb0 nb1 pb1 nb2 pb2 nb3 pb3 nb4 pb4 GND ref_dac_32
xhigh VREF mid ohigh nb0 pb0 nb1 pb1 nb2 pb2 nb3 pb3 nb4 pb4 GND ref_dac_32
xsel olow ohigh nb5 pb5 REF GND ref_dac_select

* wire loads
cwref REF GND 20f
cwn0 nb0 GND 40f
cwp0 pb0 GND 40f
cwn1 nb1 GND 40f
cwp1 pb1 GND 40f
cwn2 nb2 GND 20f
cwp2 pb2 GND 20f
cwn3 nb3 GND 20f
cwp3 pb3 GND 20f
cwn4 nb4 GND 10f
cwp4 pb4 GND 10f
cwn5 nb5 GND 10f
cwp5 pb5 GND 10f
.ends ref_dac
