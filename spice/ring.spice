* double-balanced commutating ring, four switches of four units
.subckt ring RFP RFN IFP IFN LOP LON VSS

* switch A: RFP to IFP on LO+
XMA1 RFP LOP IFP VSS sg13_lv_nmos w=30u l=0.13u ng=12   $ 120 um a switch; smaller gates let the CML swing turn them off
XMA2 RFP LOP IFP VSS sg13_lv_nmos w=30u l=0.13u ng=12
XMA3 RFP LOP IFP VSS sg13_lv_nmos w=30u l=0.13u ng=12
XMA4 RFP LOP IFP VSS sg13_lv_nmos w=30u l=0.13u ng=12

* switch B: RFN to IFN on LO+
XMB1 RFN LOP IFN VSS sg13_lv_nmos w=30u l=0.13u ng=12
XMB2 RFN LOP IFN VSS sg13_lv_nmos w=30u l=0.13u ng=12
XMB3 RFN LOP IFN VSS sg13_lv_nmos w=30u l=0.13u ng=12
XMB4 RFN LOP IFN VSS sg13_lv_nmos w=30u l=0.13u ng=12

* switch C: RFP to IFN on LO-
XMC1 RFP LON IFN VSS sg13_lv_nmos w=30u l=0.13u ng=12
XMC2 RFP LON IFN VSS sg13_lv_nmos w=30u l=0.13u ng=12
XMC3 RFP LON IFN VSS sg13_lv_nmos w=30u l=0.13u ng=12
XMC4 RFP LON IFN VSS sg13_lv_nmos w=30u l=0.13u ng=12

* switch D: RFN to IFP on LO-
XMD1 RFN LON IFP VSS sg13_lv_nmos w=30u l=0.13u ng=12
XMD2 RFN LON IFP VSS sg13_lv_nmos w=30u l=0.13u ng=12
XMD3 RFN LON IFP VSS sg13_lv_nmos w=30u l=0.13u ng=12
XMD4 RFN LON IFP VSS sg13_lv_nmos w=30u l=0.13u ng=12

* Wider switches load the CML output pole and leave too little gate swing to turn them off.
.ends ring
