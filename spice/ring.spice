* double-balanced commutating ring, four switches of four units
.subckt ring RFP RFN IFP IFN LOP LON VSS

* switch A: RFP to IFP on LO+
XMA1 RFP LOP IFP VSS sg13_lv_nmos w=40u l=0.13u ng=16   $ 160 um a switch, 12 ohm at Vgs = 0.8 V with the source at Vocm (tt)
XMA2 RFP LOP IFP VSS sg13_lv_nmos w=40u l=0.13u ng=16
XMA3 RFP LOP IFP VSS sg13_lv_nmos w=40u l=0.13u ng=16
XMA4 RFP LOP IFP VSS sg13_lv_nmos w=40u l=0.13u ng=16

* switch B: RFN to IFN on LO+
XMB1 RFN LOP IFN VSS sg13_lv_nmos w=40u l=0.13u ng=16
XMB2 RFN LOP IFN VSS sg13_lv_nmos w=40u l=0.13u ng=16
XMB3 RFN LOP IFN VSS sg13_lv_nmos w=40u l=0.13u ng=16
XMB4 RFN LOP IFN VSS sg13_lv_nmos w=40u l=0.13u ng=16

* switch C: RFP to IFN on LO-
XMC1 RFP LON IFN VSS sg13_lv_nmos w=40u l=0.13u ng=16
XMC2 RFP LON IFN VSS sg13_lv_nmos w=40u l=0.13u ng=16
XMC3 RFP LON IFN VSS sg13_lv_nmos w=40u l=0.13u ng=16
XMC4 RFP LON IFN VSS sg13_lv_nmos w=40u l=0.13u ng=16

* switch D: RFN to IFP on LO-
XMD1 RFN LON IFP VSS sg13_lv_nmos w=40u l=0.13u ng=16
XMD2 RFN LON IFP VSS sg13_lv_nmos w=40u l=0.13u ng=16
XMD3 RFN LON IFP VSS sg13_lv_nmos w=40u l=0.13u ng=16
XMD4 RFN LON IFP VSS sg13_lv_nmos w=40u l=0.13u ng=16

* Wider switches gain little, because the gate capacitance lowers the CML output pole.
.ends ring
