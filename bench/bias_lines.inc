* BIAS CELL AND ITS LINES
* The macro's own bias cell with PD low. Its lines carry the top-level wiring estimates of the
* macro; a testbench adds the gate load of the consumers that it leaves out.
XBIAS vdd vss vss vbn vbp vcmi imon bias
XWBN vbn vss cparasitic c=40f
XWBP vbp vss cparasitic c=40f
XWCMI vcmi vss cparasitic c=30f
