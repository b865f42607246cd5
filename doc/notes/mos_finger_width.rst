Finger width of the kit's MOS models
====================================

A 60u/2u sg13_lv_pmos mirrored from the 10u/2u preamplifier bias diode passed 66 nA instead of 6 uA,
because its threshold came out at 0.52 V against 0.36 V for a 20u/2u device at the same bias (standalone
operating point at tt). The kit's models change with the width of one finger. Every device in the
servo is now split into fingers of at most 10 um with ``ng``, as the OTA's pair already was.
