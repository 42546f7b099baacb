* Relay-Shift tapledge_1: VDDL well tap at a VDDL region edge (the well gap, VDDL ntap, VGND ptaps).
* Hand-written schematic: no devices. VDDH is a pin only (the row's VDDH rail crosses the cell).
.SUBCKT tapledge_1 VDDL VDDH VGND
*.PININFO VDDL:I VDDH:I VGND:I
.ENDS tapledge_1
