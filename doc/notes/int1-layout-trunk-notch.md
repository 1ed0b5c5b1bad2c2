# Metal4 notch between a trunk and a capacitor stack

The first DRC run of the redrawn int1 failed M4.b (Metal4 space or notch, 0.21 um) at two
places in the array. The TN trunk ran 0.6 um from the TopMetal1 via stack of a TN unit, and where
the trunk met the TN track its 0.4 um via pad came within 0.2 um of the stack's own Metal4 pad on
the same track. The trunk search kept 0.6 um from every stack, which is enough only where the
two pads belong to different nets and so to different tracks. It now keeps 0.65 um.
