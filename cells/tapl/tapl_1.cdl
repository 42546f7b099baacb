* Relay-Shift tapl_1: VDDL well tap inside a VDDL region (VDDL ntap, VGND ptaps).
* Hand-written schematic: no devices. VDDH is a pin only (the row's VDDH rail crosses the cell).
.SUBCKT tapl_1 VDDL VDDH VGND
*.PININFO VDDL:I VDDH:I VGND:I
.ENDS tapl_1
