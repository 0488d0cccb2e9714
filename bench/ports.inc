* bench-side source ports and IF load
.include ../spice/balun.spice

* RF: 100 ohm differential source, balun centre tap floating
.subckt rf_port EMFP EMFN P1 P2 RFP RFN
RSP EMFP P1 50
RSN EMFN P2 50
Xbalun P1 P2 RFP sct RFN balun
.ends rf_port

* LO: 50 ohm single-ended into the primary, centre tap at VLOCM
.subckt lo_port EMF P1 LOIP LOIN VLOCM
RS EMF P1 50
Xbalun P1 0 LOIP VLOCM LOIN balun lp=0.5n ls=2n cp=0.1p cs=0.34p   $ 1:2 step-up
.ends lo_port

* next IF stage: 10 kohm differential and 0.5 pF a side
.subckt if_load IFP IFN VSS
XR1 IFP mid VSS rppd w=1u l=19.2u b=0   $ 5 kohm a side
XR2 mid IFN VSS rppd w=1u l=19.2u b=0
XC1 IFP VSS cap_cmim w=18.26u l=18.26u
XC2 IFN VSS cap_cmim w=18.26u l=18.26u
.ends if_load
