* 5.8 GHz receive downconverter, top level
.include ctrl.spice
.include bias.spice
.include rx_core.spice
.include tia.spice

.subckt downconv RFP RFN LOIP LOIN IFP IFN EN_IN CLAMP_IN VLOCM VDDA VSS
Xctrl EN_IN CLAMP_IN en enb clamp clampb VDDA VSS ctrl
Xbias en enb iblo ib1 ib2 VLOCM VDDA VSS bias
Xcore RFP RFN tip tin LOIP LOIN iblo en enb VDDA VSS rx_core
Xtia tip tin IFP IFN ib1 ib2 en enb clamp VDDA VSS tia
.ends downconv
