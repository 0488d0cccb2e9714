* a capacitor line with no value
C1 A VSS
