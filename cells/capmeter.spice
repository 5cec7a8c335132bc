.include bias.spice
.include dac_array.spice
.include dac_drive.spice
.include switches.spice
.include comparator.spice

.subckt capmeter VDD VSS REF VREF RAMP CX REFTOP DUMTOP CODE4 CODE3 CODE2 CODE1 CODE0 RST SELR SELX START STOP
xbias VDD VSS REF vbp vbpc vbpcmp bias
xdrive VDD VSS CODE4 CODE3 CODE2 CODE1 CODE0 START stopi d4 d3 d2 d1 d0 db4 db3 db2 db1 db0 dac_drive
xdac VDD VSS vbp vbpc d4 d3 d2 d1 d0 db4 db3 db2 db1 db0 RAMP dac_array
xswitch VDD VSS VREF RAMP REFTOP CX DUMTOP RST SELR SELX switches
xcomp VDD VSS RAMP VREF vbpcmp STOP stopi comparator

* WIRE LOADS (estimates until layout)
xwramp RAMP VSS cparasitic c=20f
xwvref VREF VSS cparasitic c=10f
xwvbp vbp VSS cparasitic c=15f
xwvbpc vbpc VSS cparasitic c=15f
xwvbpcmp vbpcmp VSS cparasitic c=10f
xwstopi stopi VSS cparasitic c=5f
.ends capmeter
