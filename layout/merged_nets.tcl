# Nets merged in the own extraction of the c2p layout
#
# Each net carries the block's supply current along one metal 3 track 0.5 um
# wide (0.094 Ohm/um), fed at its label on the left end. current_ua is the
# largest current through the net's pin, at the worst corner of the supply
# row less the 10 uA reference that enters by IBIAS. drop_mv is the hand
# calculation at tt of doc/extraction.md (track, stub vias and source
# contacts) at the point named.
dict create \
    VDD {
        current_ua 221
        drop_mv 2.7
        point "source of the tail instance farthest along the VDD track, x = 223.8 um"
    } \
    VSS {
        current_ua 221
        drop_mv 2.4
        point "source of the sink farthest along the VSS track, x = 217.9 um"
    }
