# Direct break of both common-mode loops in a copy of the op-amp schematic
#
# The gates of M3 and M4 move to GATES1 and the gate of M15 to GATES2, and
# the op-amp gets GATES1, CMFB1, GATES2 and SENSE as four more ports.
/^\.subckt opamp /s/$/ GATES1 CMFB1 GATES2 SENSE/
s/^\(XM3M4 [^ ]* [^ ]*\) CMFB1 CMFB1 /\1 GATES1 GATES1 /
s/^\(XM15M16 [^ ]* [^ ]*\) SENSE /\1 GATES2 /
