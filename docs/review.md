# Review table

Each finding of the document "Design review of the plan" is listed in the project's own words with the test or run that covers it. A part that does not exist yet is marked not built yet and has its row in signoff/pending.

| ID | Finding | Covered by |
|---|---|---|
| R1 | The step between the offsets of the NMOS and PMOS input pairs sets THD, and loop gain does not remove it. | not built yet (sizing figure for the offset difference, thd bench over 40 samples) |
| R2 | A leg driver fed by the bit itself inverts the code. | not built yet (stair bench monotonic figure and a code 1 sign test) |
| R3 | Switch resistance does not cancel in an R-2R ladder and sets DNL at the 7 to 8 carry. | not built yet (sizing ladder figures against the stair bench at ss_hot) |
| R4 | Slew rate and bandwidth are tied through gm/Id, and a low gm/Id opens a common-mode gap at ss_cold. | not built yet (sizing overlap figure, 0 to 3.3 V follower sweep at ss_cold) |
| R5 | A PMOS diode stack from VDD leaves too little headroom at ss_cold for a cascoded sink. | not built yet (sizing headroom figure, GuardRing on a well net) |
| R6 | The end codes need the output within 50 mV of each rail under load. | not built yet (sizing end-code figures, swing bench at ss_hot) |
| R7 | The output_shrunk fault must name one row, divide the finger count and always give a finite settling time. | not built yet (fault entry in signoff/dac.toml) |
| R8 | A ring check that trusts the generator's manifest cannot find a ring the generator forgot. | not built yet (ring check tests and the ring_skipped fault) |
| R9 | CI must end within 60 minutes on two cores. | docs/runtime.md holds the measured time of each CI step of this build; the bench table comes with the first extracted opamp |
| R10 | Work items must fit one issue each. | the plan's order of work; this build is its first step |
| R11 | A locked row can only be marked out of reach in the lock itself. | no row is out of reach; nothing to cover yet |
