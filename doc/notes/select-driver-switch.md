# Select driver needs a current switch

The planned cs_driver was an emitter follower on the column NOR3 output with the level shift taken at its base.
In the first bench this failed twice. The shift current (36 to 171 uA, set by the servo) flowed through the
NOR3's 500 ohm load and pushed the NOR3 input Vbc past 0.35 V. A gain of one also passed only the NOR3 swing,
0.27 V at the bcs sheet, so the unselected select node could not sit 300 mV below VBL at fast_hot.

Fix: the cs_driver starts with its own 0.6 mA current switch against an internal VCC - 0.15 V reference, which
swings 0.4 V and draws only one base current from the NOR3. The shift runs through about 7 k at the follower base
with a 600 fF speed-up MIM. The cs_driver bench now gives at most 2.24 mV of select error 60 ps after the edge and
at least 313 mV of unselected margin over the four corners (`signoff run`, rows select_settling and
select_unselected_margin). The driver draws 1.35 mA selected at tt instead of the planned 0.9 mA.
