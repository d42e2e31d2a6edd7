Second review of the plan: cases taken into the project
=======================================================

The second review of the plan (issue 4) found three cases by reading the plan and the specification.
Each is entered here in the project's words with what now covers it. The figures are in README.md and
signoff/pending, with the run that made them.

1. The generator must sink the whole array's leakage when a word of ones is written hot
---------------------------------------------------------------------------------------

Writing 0xFFFF over an all-0 array at ff 70 C 0.55 V puts all 16 virGND rails on hd_bias at once.
Every unselected cell of those columns that stores 0 has BL at vdd on its off TG PMOS, and that
leakage flows through the cell's pull-down into virGND: up to about 1 uA in all. A fixed-gate output
copy can sink no more than its own bias current, so hd_bias would rise with the load. The plan's trim
bench named neither the word written nor the stored data, and the pattern loads only eight columns
with ones.

What covers it: una_hdbias's output is a flipped voltage follower whose wide sink transistor takes
the load, not a fixed-gate copy. The trim bench (python3 -m una trim, ``trim_case``) writes a lone 1
over zeros, then 0xFFFF into an all-0 array, then a lone 0 over ones and 0x0000 over ones, and
prints virgnd_mv (the written column farthest from 90 mV, 100 ns before the write phase ends),
virgnd_min_mv, virgnd_max_mv, virgnd_peak_mv and virvdd_droop_mv at every corner and condition of
the row virgnd_write.

2. No row checked that cells can be written under mismatch
----------------------------------------------------------

A write of 1 rests on the TG PMOS beating the cell pull-down with about 90 mV of assist, and a write
of 0 on the TG beating the drooped pull-up. Mismatch was drawn only for the read and hold SNM, so a
cell sized for read SNM could lose its write margin in a few cells of 256 while every row passed.

What covers it: the butterfly bench sweeps the bitline of a whole cell in the write phase, in both
directions, on the write-phase rails at una_hdbias's own levels (hd_bias for a 1, hd_vdd for a 0),
and prints write1_margin_mv (vdd less the BL voltage at which a 0 flips to 1), write0_margin_mv
(the BL voltage at which a 1 flips to 0) and write_margin_mv, the lower; a cell that never flips
prints a negative figure. The project row write_margin holds it above zero over 40 mismatch seeds at every
corner, 0.45 V, 0 and 70 C. signoff's statistics reach mean - 3 sigma, not the mean - 4 sigma the
review asked: that difference stays open in signoff/pending (a 'tool:' row).

3. A read of 1 against 15 stored zeros was never simulated
----------------------------------------------------------

The keeper must hold BL high against 15 leaking cells that store 0; the checkerboard leaves only
eight in a column, and the access bench times reads of 0 at ss 0 C, which rewards a weak keeper.

What covers it: the pattern bench (python3 -m una pattern, ``column_cases``) runs two short decks at
every point of its rows besides the 80-cycle pattern: column 0 holds one 1 among 15 zeros and
columns 1..15 one 0 among 15 ones (read 0x0001), then the inverse (read 0xFFFE). Their errors count
in bit_errors and are printed apart as column_case_errors. The access bench reads the same cases
at ss 0 C 0.45 V. The column is not drawn yet, so these run on the schematic column for now.
