# Clock couplings onto floating nodes of int1

Extractions of intermediate versions of the redrawn int1 (`signoff run signoff/int1.toml --only
drc,lvs,pex`) showed couplings that the P and N sides did not share.

- With the trunks of every pair mirrored about the array's axis, AIP's trunk lay right of the
  axis while CH1 sits left of it, and AIP's track ran about 130 um along CKB in the OTA NMOS row.
  CKB coupled 14.5 fF to AIP and 2.7 fF to AIN. A pair now gets mirrored trunks only where that
  costs little track, and both nets of a pair are stretched over the same span beside the net
  between them.
- P1 coupled 4.9 fF to TP and 0.1 fF to TN through neighbouring tracks in the CMFB row, and P2
  1.2 fF to AIP against 0.1 fF to AIN through an AIP trunk over the P2 gate stubs of the switch
  rows. An edge that reaches a top plate or a virtual ground while it floats leaves a charge that
  the integrator keeps; by hand, 4.8 fF of difference at 1.2 V is about 1.3 mV at the input.
  AIP, AIN, TP, TN, G1 and G2 now never lie on a track beside a clock, phase, boot or DAC-gating
  line, their trunks keep clear of those lines' trunks and stubs, and the N half of every switch
  row mirrors the P half device by device.

In the signed-off drawing no clock or phase line couples to the two nets of a floating pair
with more than 0.9 fF of difference.
