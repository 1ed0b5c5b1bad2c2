# Generator names in the int1 layout

The first build of the redrawn int1 named the OTA's shorted dummy transistors DUMMY1 and up,
which are also the names of the array's dummy capacitors. Given the name of an instance that
already exists, Magic's gencell changes that instance instead of placing a new one, so the
layout picture showed array cells out of place and the dummy transistors were never placed.
The transistor dummies are now DUMMYM1 and up, and layout/int1.tcl stops with "instance NAME
exists" when a name comes twice.
