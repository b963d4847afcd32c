Replica trim capacitors too close for wide Metal5
================================================

What failed
-----------

The bottom plates in Metal5 of two trim capacitors of the replica, one in each shelf, stood 0.4 um apart. Both
plates are wider than 10 um (19.45 and 12.79 um) and they face each other over 12.79 um, centred at
(18.795, 19.65) in the replica. The kit's rule Mn.f asks 0.6 um there. The kit's KLayout deck, as the
sign-off's drc runs it, and the kit's run_drc.py in deep and in flat mode reported no error at that place.

The deck's Mn.f check measures each metal against its own part wider than 10 um, a separation of two layers
with KLayout's default shielding. On a copy of the replica drawn with the 0.4 um gap, that check gave no
marker, while the same separation with shielding off (``transparent``) and a plain space check of the wide
part alone both gave the two plates at 0.4 um. Each wide plate is in both layers, so the likely cause is that
the plates' own copies shield the pair. These runs were made by hand with KLayout 0.30.8 and are not part of
the project.

Cause
-----

The shelves were stacked with a gap of 0.4 um (SHELF_GAP in layout/flusram_replica.py), which is enough for
the plain Metal5 space (Mn.b, 0.21 um) and for the MIM rules, but not for two lines wider than 10 um over a run
of more than 10 um.

Fix
---

SHELF_GAP is 0.6 um, with the rule beside it. The replica's outline is set by its stack strip and did not
change (3290.2 um2); its extracted wiring is 246.5 fF. A scan of Metal1 to Metal5 of both drawn blocks for
the wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f), run by hand on the GDS of commit 5656f39, and again on
that of 5e0c4dd with shielding off and as a space check of the wide part, none of it part of the project, finds
no place under its limit. No standing check of the project covers these rules beyond the kit's deck in the
sign-off, whose Mn.f check does not see two wide lines facing each other.
