Design review: cases from a second reading of the plan
=======================================================

Four cases were raised by reading the plan and the specification, before the circuit existed.
Each is entered here as it held for the plan, in the project's own words, with what the project
does about it now.

1. The checkerboard cannot find aliased rows or shorted data inputs
--------------------------------------------------------------------

The checkerboard of rw gives every even word one pattern and every odd word its inverse, so two
addresses that select one row (a predecoder or wordline-driver wiring slip) read back correctly,
and two data inputs that are shorted together always carry equal bits in half the columns.
A walking one (word A holds 1 << A) and its inverse give every word its own pattern and every
data bit its own position.

Status: still open (listed). The bench ``walk`` writes and reads the walking one and its
inverse through the whole macro and holds it to zero wrong bits at the typical corner
(row ``walk_tt``), but it takes about 25 CPU minutes, so it runs as ``make walk`` outside CI,
and its first run was cut short; it stands on the pending list until its result is recorded.

2. A self-test on a solid background cannot see swapped test data inputs
------------------------------------------------------------------------

With a solid background TD[0] and TD[1] always carry equal values, so the self-test passes with
the even and odd columns' test data swapped (or shorted). A checkerboard background (TD[0] and
TD[1] opposite) shows it.

Status: not built yet. The self-test and its co-simulation come with the logic; the rule is in
the architecture of that bench (the co-simulation runs one checkerboard-background pass besides
the solid one) and the case is on the pending list (``bist.checkerboard_background``).

3. A MARGIN pin that does nothing would pass
--------------------------------------------

Margin mode is only exercised by the self-test, which passes whether or not MARGIN shortens
the split, so a MARGIN pin that is not wired (or a segment switch that never opens) would go
unnoticed.

Status: fixed in the benches, and the figure is unmet. rw ends with two reads in margin mode and prints ``margin_split_pct``, the split
at sense-enable in margin mode over the normal split of the same word and column; the project's
row ``margin_split_tt`` holds it under 70 % at the typical corner, and ``margin_read_tt`` holds
those reads to zero wrong bits. At tt the ratio is 78.7 % (rw, schematic): the row fails
and stands on the pending list; margin reads have no wrong bits.

4. The access time row must be judged on the extracted core
------------------------------------------------------------

The specification sets clock to data at the slow corner with the array extracted; a figure taken
from the schematic with estimated wire loads does not meet that row.

Status: not built yet. The array, replica column and footer are drawn in the next stage; until
then ``access`` is measured on the schematic and stays on the pending list with its figure, and
the layout of each of the three blocks is listed as not drawn.
