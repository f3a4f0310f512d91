* ------------------------------------------------------------------------
* qtank_coil.spice  lumped 3 nH centre-tapped tank coil
* ------------------------------------------------------------------------
* Two 0.9375 nH halves with k = 0.6 give 3.0 nH differential. A series
* loss of 2.30 ohm in each half sets Q = 8 at 1950 MHz. The coil lies
* outside the core, so no kit device stands for it. loss scales the series
* loss for coil tolerance and for a top-metal coil that warms.

.subckt qtank_coil TP TN CT loss=1
RP   TP  XP  {2.30*loss}
LP   XP  CT  0.9375n
LN   CT  XN  0.9375n
RN   XN  TN  {2.30*loss}
KPN  LP  LN  0.6
.ends qtank_coil
