* two-phase stage whose high sides are not the first devices listed
.subckt power_stage VIN GND PH1 PH2 ENH SW1 SW2
X3 x1_gn SW1 x1_pg VIN sg13_hv_pmos w=400u l=0.5u ng=80
X7 SW2 x2_gp VIN VIN sg13_hv_pmos w=2500u l=0.4u ng=500
X9 SW1 x1_hold VIN VIN sg13_hv_pmos w=40u l=0.5u ng=8
X12 SW1 x1_gp VIN VIN sg13_hv_pmos w=2500u l=0.4u ng=500
X15 GND x1_gn SW1 GND sg13_hv_nmos w=1400u l=0.45u ng=280
.ends power_stage
.subckt other VIN SW1
X1 SW1 g VIN VIN sg13_hv_pmos w=9000u l=0.4u ng=900
.ends other
