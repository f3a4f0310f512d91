* ------------------------------------------------------------------------
* ikat_qtank.spice  Q-enhanced 1950 MHz resonator, top level
* ------------------------------------------------------------------------
.include qtank_coil.spice

.subckt ikat_qtank VDD VSS INP INN OUTP OUTN IREF
+ TUNE4 TUNE3 TUNE2 TUNE1 TUNE0 QCODE5 QCODE4 QCODE3 QCODE2 QCODE1 QCODE0
+ COILTC1 COILTC0 TEST KICK HOLD_RST CMP_CLK FLAG

* tank, with the coil outside the core on its leads; the deck sets the
* global coil_loss (1 for the specification's Q of 8)
XCOIL   TPL TNL VDD qtank_coil loss={coil_loss}
XCORE   TP TN QBIAS TUNE4 TUNE3 TUNE2 TUNE1 TUNE0 VDD VSS qtank_core

* estimated routing until the top level is drawn
* leads to the coil: met5, 100 um by 20 um a side, 5 squares of 34 mohm
* at 85 C, 20 fF each (6.32 aF/um2 and 38.85 aF/um in the kit's tech file).
* They are drawn wide because 0.35 ohm a side at 10 um added 0.5 mS, an
* eighth of the tank loss.
RLP     TP  TPL  0.175
RLN     TN  TNL  0.175
CLP     TPL VSS  20f
CLN     TNL VSS  20f
* tank nodes to the gm stage, buffer and detector: three met4 runs of
* about 80 um by 2 um a side
CTP     TP  VSS  25f
CTN     TN  VSS  25f
* outputs to the pads: met4, about 200 um by 5 um a side
COP     OUTP VSS 25f
CON     OUTN VSS 25f

* signal path
XGM     INP INN TP TN NBIAS VDD VSS qtank_gm
XBUF    TP TN OUTP OUTN NBIAS VDD VSS qtank_buffer

* bias and Q-enhancement current
XBIAS   IREF NBIAS IDAC COILTC1 COILTC0 VDD VSS qtank_bias
XDAC    QCODE5 QCODE4 QCODE3 QCODE2 QCODE1 QCODE0 IDAC QBIAS VDD VSS qtank_dac

* test mode
XPEAK   TP TN VDD TEST KICK HOLD_RST SIG REF NBIAS VDD VSS qtank_peak
XCMP    SIG REF CMP_CLK FLAG VDD VSS qtank_strongarm
.ends ikat_qtank
