# lsdn_1 device sizes (um). PROVISIONAL (hand-picked to draw the first layout): cells/lsdn/sweep.tcl replaces
# this file with the sweep's (make sizing). w is the total width, nf the number of fingers.
dict set ::sizes lsdn_1 {
    MNA {dev nfet_01v8_lvt w 0.42 l 0.5 nf 1 d AB g A  s VGND b VNB}
    MPA {dev pfet_01v8_lvt w 0.42 l 0.5 nf 1 d AB g A  s VDDL b VPB}
    MNX {dev nfet_01v8_lvt w 0.5  l 0.5 nf 1 d X  g AB s VGND b VNB}
    MPX {dev pfet_01v8_lvt w 0.42 l 0.5 nf 1 d X  g AB s VDDL b VPB}
}
