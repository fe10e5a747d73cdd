# charge_pump steering lines with unequal gate loads

The up and upb lines first drove the gates of the two pmos steering switches (8 um by 0.35 um, lvt) and the dn and dnb lines drove the nmos switches (4 um by 0.15 um). The pmos gate is about five times larger, so ref to up took 390 ps against 354 ps from fb to dn, and the pump gave a net charge of about -5.6 fC per cycle with equal inputs, a static phase error near 27 ps. Every steering line now carries one nmos and one pmos gate, the missing one as a load gate. With the load gates tied to vdd and vss the delays still differed by 38 ps, because a pmos gate with its channel at the supply stays inverted longer on a rising edge than one at vctrl. Tying the channels of the load gates to the dummy node, which sits at vctrl, brought the difference to 10 ps and the phase offset at tt and vctrl = 0.9 V to 7 ps.
