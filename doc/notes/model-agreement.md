# Model against the extracted ROM at slow_hot

The first model had one sense term for each kind of step (row, column, both) and one column-step line fall. Both
were taken from the plane run, on transitions apart from the compared ones. At slow_hot the model gave 117.3 ps
for the 63 to 0 step on plane 0 against 131.7 ps on the whole ROM with plane 0 extracted, 14.4 ps apart against
the 15 ps of model_agreement (`signoff sim signoff/drover_rom.toml model --corner slow_hot`). It agreed within
6.5 ps at the other corners.

Cause. On a column step the new falling line starts from its idle level, and that level is higher when the old
word line has a cell on the line: on 63 to 0 the row 7 cell sits on H0 of every plane, and H0 falls 383 mV,
against 250 to 350 mV where it does not. The characterising reads had no such step. Also, the old column's
conducting line keeps its pull-up feeding the old data line until a cell of the new word line lifts it. Row 0
has no cell on L7 of plane 0, so plane 0's latch input reaches its final swing later than planes 1 and 2 (131.7
against 112.1 ps), and its half-swing crossing lands on the plateau this leaves.

Fix. The model now has two column-step falls (idle level held high by the old word line or not) and a tail term
for an old line left floating, each taken from characterising reads of that case (0, 35, 28, 25, 9, 2, 5, 13 on
plane 0). The agreement is now 2.5 ps (tt), 2.5 ps (slow_cold), 10.1 ps (slow_hot) and 1.2 ps (fast_hot), with
`make model-figure`.

The rest at slow_hot comes from the plateau: the half-swing crossing of plane 2 moves by 14 ps against plane 1
for a few millivolts of plateau height, which no stage sum follows. The model also takes every new column from
its fully idle level, so it overstates a column read again within a few reads (by up to 12 ps at slow_hot).
