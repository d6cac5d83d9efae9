Design review
=============

Each row is a case from the project's design review, in the project's own words, with its severity, the fix or the reason for none, and the test or run that covers it. A part that does not exist yet is marked not built yet and has its row in signoff/pending. High means a row of the specification fails or sign-off is void, medium means a margin or a schedule is lost, and low means a gap in method.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The follower's offset changes from the PMOS pair's to the NMOS pair's as the THD sine crosses the takeover region. Loop gain cannot remove this step, and a 6 mV step gives THD near -59 dB.
     - high
     - Size the input devices for a sigma of the offset difference of at most 1.5 mV, summing mirrors included.
     - the sizing script's offset-difference figure at tt, held at most 1.5 mV by tests/test_sizing.py (Amplifier sizing); thd and thd_mc on the schematic, -62.4 dB at worst over 40 samples; the amplifier's offset difference over the same samples, sigma 1.647 mV against the sizing's 1.496 mV, held within 30 % by tests/test_offset_difference.py (Amplifier, Distortion and offset)
   * - R2
     - A leg driver fed by the bit itself sends a high bit to VSS, so the ladder counts down and INL is 15 LSB at code 0.
     - high
     - Feed each leg driver from the complement of its bit.
     - the stair bench's monotonic figure; tests/test_stair.py, code 1 0.886 LSB above code 0 and code 8 0.025 LSB under VREF / 2 at tt, and the ladder fed from its bits, a patch applied to a copy, reading monotonic 0 and INL 14.99 LSB (DAC)
   * - R3
     - Switch resistance does not cancel in an R-2R ladder. A 2.5 kOhm switch at ss_hot with R = 10 kOhm gives 0.51 LSB DNL at the 7 to 8 carry.
     - high
     - Size both switch devices for at most 1 percent of 2R at ss_hot, and compute the ladder's INL and DNL from the on-resistance at every corner.
     - the sizing script's ladder table, switch share of 2R at ss_hot and DNL at the 7 to 8 carry at every tabulated corner, with the carry DNL held to a nodal hand value by tests/test_sizing.py; tests/test_ladder_figures.py, the same figures against the stair bench on ladder4 alone behind an ideal buffer at tt and ss_hot, every level within 0.002 LSB, DNL 0.0433 LSB from the sizing against 0.0430 LSB at ss_hot (DAC, Ladder figures)
   * - R4
     - Slew rate and bandwidth are tied through gm/Id. A low gm/Id for 10 MHz opens a common-mode gap between the pairs at ss_cold, so codes 7 and 8 fail.
     - high
     - Take the targets from the settling equation at ss_hot (about 25 V/us and 20 MHz), and refuse a sizing with a gap at ss_cold.
     - the sizing script's overlap at every tabulated corner, which refuses a gap (tests/test_sizing.py, a 5 mV gap refused and a 5 mV overlap accepted); the follow bench, a 0 to 3.3 V follower sweep, and the project's row follow_error at every corner, 0.06 mV at ss_cold (Amplifier)
   * - R5
     - Two diode-connected PMOS devices from VDD, with body effect at ss_cold, leave about 0.27 V for a cascoded sink, which drops out.
     - high
     - Put the PMOS stack devices in their own n-wells tied to their sources, feed both stacks by simple sinks, and print every stack's headroom.
     - the sizing script's headroom table of every stack and cascode at every tabulated corner, which refuses a device short of saturation (tests/test_sizing.py); the operating point of the amplifier schematic at ss_cold and ss_hot by spicetiles.measure.saturation, every judged margin positive at all seven corners and within 90 mV of the sizing at ss_cold and ss_hot (tests/test_saturation.py, Amplifier, Operating point); the ring on a well's own net is the mos_p_own_well tile, held by the ring check
   * - R6
     - At code 0 the follower sinks 165 uA from the load. A VOL of 120 mV at ss_hot gives 0.58 LSB INL.
     - high
     - Budget VOL at most 50 mV sinking 165 uA and 3.094 V sourcing 144 uA at ss_hot.
     - the sizing script's end-code table at ss_hot, which sizes the output devices; the swing bench at every corner, 33.5 mV low and 109.4 mV below VDD at ss_hot with 10 kOhm to 1.65 V, and the project's row follow_end, 35.6 mV at ss_hot (Amplifier); inl and dnl of dac4 on the schematic, 0.174 and 0.165 LSB at ss_hot at worst, both set by code 0 (DAC)
   * - R7
     - The output_shrunk fault named two rows, divided widths off grid, and could time out in a THD run, which is no catch.
     - medium
     - One row (settling), finger count divided, factor shown on the patched copy, settle_ns always finite, build = "make views".
     - not built yet (fault entry in signoff/dac.toml)
   * - R8
     - A ring check that takes its expectations from the generator's manifest passes a ring the generator forgot.
     - high
     - Take what must be guarded from the GDS, and use the manifest only for ring names and nets.
     - tests/test_rings.py (a gate outside every ring, an open tap loop, contact gaps one step either side of the rule, a ring on the wrong net, a manifest missing either side), the ring_skipped and ring_contact_open faults in signoff/tiles.toml, and `make check-rings` on every tile
   * - R9
     - 470 bench runs took about 85 minutes on two cores, over CI's 60.
     - medium
     - Static stair bench, two 400 ns step halves, THD from the operating point with one coherent period, 10 AC points a decade.
     - the measured time of each CI step in Run times, and the one-core time of every bench of the dac configuration on the schematic there, with the projection of the dac run on two cores; the extracted netlists' times come with the amplifier's layout
   * - R10
     - The opamp layout with both DRC decks, LVS and six rows over corners and samples did not fit one issue.
     - medium
     - Fourteen steps in the plan's order of work, each fault with its part.
     - the plan's order of work
   * - R11
     - After three recorded attempts the project cannot mark a locked row out of reach.
     - low
     - out_of_reach is added to the row in the lock itself, naming the attempt records, and the project copies the lock again.
     - no row is out of reach yet
   * - R12
     - The ladder drives INP through R, and the gate capacitance of both INP devices goes to the tails, which follow INN. For 300 um2 devices at tt (Cgs 0.50 pF n, 0.35 pF p) and R = 10 kOhm this is a pole near 37 MHz against a unity-gain frequency near 40 MHz. No planned bench drove INP through R.
     - high
     - A loop_ladder bench with R in series with INP and a row of at least 55 degrees at every corner and common-mode point. R comes from the sizing script, with a capacitor from INP to VSS as the fallback.
     - Cgs of the tables held to tests/cases/input_capacitance.sp by tests/test_sizing_tables.py; the sizing script's loop model behind the ladder unit at every tabulated corner, which chose the INP capacitor; the loop_ladder bench and the project's row phase_margin_ladder, met on the schematic at all seven corners with 58.5 deg least (Amplifier)
   * - R13
     - The kit's sw_mm_vth0 (8.2 mV um n, 12 mV um p) is one device's threshold sigma. Taking it as a pair's offset coefficient makes the sizing sqrt(2) optimistic and moves a 40-sample THD worst case by about 3 dB.
     - medium
     - Pair coefficients of 11.6 and 17.0 mV um in the sizing, input devices near 300 um2.
     - tests/test_pair_mismatch.py (160 samples within 0.7 to 1.3 of the one-device reading); the sizing script reads sw_mm_vth0 from the kit as one device's sigma, held by tests/test_sizing.py; the amplifier's offset difference over 40 samples, 10 % over the sizing, held within 30 % by tests/test_offset_difference.py
   * - R14
     - pyproject.toml allowed only Python 3.11, so make views stopped in pip on a machine whose python3 is 3.13.
     - high
     - Any python3 of 3.11 or later.
     - .ci/run on 3.11 and on 3.13, recorded in Run times
   * - R15
     - Neither deck that signoff runs checks implant or thick-oxide enclosure of diffusion and tap, or the MV well spacings. pair_n with hvi or nsdm shrunk by 60 nm passes signoff's drc.
     - high
     - make feol runs the kit's sky130A.lydrc with its front-end rules on, on every cell with a layout. The generator draws hvdifftap.18, .20 and .24 (430 nm), and the tiles diff_by_well and tap_by_well draw them at their limit.
     - tests/test_feol.py, make feol, and the pending row check:feol
   * - R16
     - Nine of 24 random mutants of the library passed the unit tests and the tiles sign-off. Five loosened a rule that no tile draws at its limit, and four moved shapes within slack.
     - medium
     - Each survivor caught by a new case or shown equivalent.
     - the three mutation draws in Known misses
   * - R17
     - The kit shifts a device's threshold at a process corner by an amount that depends on the instance's total width. The schematic writes a branch as one instance of its total width, while the extracted netlist holds one device a finger. The 1:2 output of mirror_n reads 0.50 % at ss_hot and -0.65 % at ff_cold on the schematic and under 0.1 % extracted, so a schematic sign-off of the amplifier would judge ratio errors that its layout does not have.
     - medium
     - The SPICE writer writes one instance a finger, with the finger's W and nf = 1. The schematic of mirror_n now reads 0.062 % at ss_hot and 0.035 % at ff_cold.
     - tests/test_mirror_mismatch.py, which holds the ratio errors of the schematic and of the extracted netlist of mirror_n within 0.1 percentage point at ss_hot and ff_cold, and every schematic within its row at tt, ss and ff (Tiles, One instance a finger)
   * - R18
     - Magic's extraction counts met4 over met3 as wiring capacitance although the capm between them is on the top plate's net. cap_1p reads 46.29 fF between its plates with or without capm and via3, so every extracted MIM capacitor reads about 4.6 % over the kit's model, and the amplifier's compensation would be simulated with that excess.
     - low
     - None in the layout yet. A top plate with less met4 over the capm would cut the excess. The case stands in signoff/pending as check:mim_extraction.
     - tests/test_capacitor_extracted.py (extracted value within 10 % of the hand value from sw_cap_mim_ca)
   * - R19
     - The 6-bit ladder's LSB is 51.6 mV. At ss_hot, code 0 at 50 mV while sinking 165 uA is 0.97 LSB, and code 63 must reach 3.248 V sourcing 160 uA, beyond the 4-bit output budget.
     - medium
     - None yet. Output devices wide enough for the 6-bit budget leave the bottom cascode short of saturation at ss_hot with L = 0.5 um, and cost phase margin, a binding row, with L = 1 um, so the output devices hold the 4-bit budget alone (Amplifier sizing, Where the plan moved). The 6-bit end codes stay open with the stretch rows of dac6.
     - the sizing script's end-code tables, which print the 6-bit budget as not met and both 6-bit sizings; the swing bench, 33.5 mV low at ss_hot while sinking from 10 kOhm to 1.65 V, against the 6-bit budget of 15 mV (Amplifier); not built yet (stair6)
   * - R20
     - A PMOS in its own well on an internal net has no label, so the ring check finds its ring on no net. Two rings that share a side merge into one tap with two holes, which the check cannot measure.
     - medium
     - The block generator labels every ring net that is not a port, on the label purpose. Rings stay apart, or the check splits a tap with several holes into one loop a hole.
     - not built yet (a block tile with a PMOS in its own well on an internal net, router tests)
   * - R21
     - The router's keep-out is one spacing a layer, but the rule depends on the neighbour. A met3 track 400 nm from a MIM bottom plate fails capm.2b_a, and a met1 track at m1.2 beside a 3 um rail fails m1.3ab.
     - medium
     - Keep-outs by neighbour from rules.toml, the wide-metal spacings and capm.2b_a from a bottom plate.
     - not built yet (router tests with a plate and a wide rail, ota5 with its MIM load)
   * - R22
     - loop_ladder judged a fixed resistor, while one res_high_po unit of the ladder moves by 22 % over the corners and the loop pole moves with it.
     - high
     - The series element of loop_ladder is the ladder's own res_high_po unit from the kit's model, and the sizing script computes the pole with R at every corner.
     - the sizing script's resistance table of res_high_po at every tabulated corner, used for the loop behind the ladder; loop_ladder, whose series element is the kit's res_high_po unit of the sizing's size at every corner
   * - R23
     - At tt the NMOS pair alone slews at about half the rate of both pairs, so one slew figure cannot be held to one transient slope.
     - low
     - Every slew figure names its window. The sizing script prints the rate of both pairs, below the takeover voltage, and of the NMOS pair alone, above it.
     - the sizing script's figures at each corner and its settling table, which print both rates with the takeover voltage between their windows; tests/test_opamp_hand.py, both rates of the follower's transient at tt within 30 % of the sizing, each over its own window (Amplifier); the step bench's slew_vus from 2.4 to 2.8 V, where the NMOS pair slews alone, 17.13 V/us at tt against the sizing's 16.13 V/us, held within 30 % by tests/test_step.py (DAC)
   * - R24
     - The sizing's tables hold no ff_hot corner, and its loop model reads the phase margin 5 to 8 deg high at the fast corners. With CM1 and CM2 set for 14 MHz the schematic read 54.5 deg at ff_hot and 1.65 V, under the row, and 52.8 deg behind the ladder.
     - high
     - CM1 and CM2 set for 12 MHz with the NMOS pair alone at ss_hot, 0.886 pF each, and the INP capacitor chosen for 64 deg on the model, 0.75 pF. The schematic now reads 60.0 deg and 58.5 deg at ff_hot. The hand settling at ss_hot rises from 153 ns to 178 ns.
     - phase_margin and phase_margin_ladder at all seven corners on the schematic (Amplifier, Compensation); settling on the step bench of dac4, 146.7 ns at ss_cold at worst (DAC)
   * - R25
     - With the cascode bias 0.15 V above the mirrors' saturation, M12 sat 26 mV short of saturation at ff_hot with the follower at 3.0 V, and 30 mV above it at tt_hot. GN falls with temperature while M12's source follows VCN, and the tables hold no hot corner but ss_hot.
     - medium
     - The cascode bias diodes hold the mirrors 0.10 V above saturation at tt. The least margins over the seven corners are now 40 mV (M12 at ff_hot, 3.0 V) and 83 mV (M10 at ss_cold, 0.3 V).
     - tests/test_saturation.py, the saturation check at every corner (Amplifier, Operating point)
   * - R26
     - The sizing's DC gain at tt and 3.0 V is 7.7 dB under the schematic's. The tables hold drain voltages of 0.25 and 0.5 V and none between, where M5 and M6 sit, and MOP leaves saturation there.
     - low
     - None. The least gain of the three points, which the sizing prints, agrees within 1.7 dB. Rows at 0.35 and 1.0 V in the tables mended 3.0 V but put the least gain 3.9 dB high.
     - tests/test_opamp_hand.py, the 3.0 V case kept as a strict expected failure (Known misses)
   * - R27
     - Every schematic simulated its MOS devices without source and drain junctions, while Magic's extraction gives each finger its drawn diffusion, an inner finger of pair_n 0.56 um2 and 4.28 um on each side. A schematic sign-off of the amplifier read phase margins that its layout does not have.
     - medium
     - The SPICE writer gives every finger the AD, AS, PD and PS of the row that draws it, an inner column split evenly between its two fingers and an end column whole to its finger, in um2 and um. The amplifier's least phase margin on the schematic fell from 60.0 to 59.3 deg and behind the ladder from 58.5 to 58.1 deg, both at ff_hot. The sizing's loop model leaves the junctions out, at a cost of up to 0.8 deg in its agreement with the schematic.
     - tests/test_junctions.py, which holds the sums on each drain and source net of pair_n and mirror_n to `signoff extract` within 2 percent and the end strip to the extraction's, and checks in ngspice that the kit reads the area in um2; the dac rows on the schematic before and after (Amplifier, Junctions; Amplifier sizing)
   * - R28
     - The floating source was planned as a replica of the class-AB pair with about 5 uA in each device. On the schematic MFN carries 0.12 uA and MFP 9.64 uA at tt, because BL sits above GN, and nothing reported the output stage's quiescent current where corners and mismatch move it.
     - low
     - None to the circuit. The floating source sets no current of the output stage and only passes the left branch. MON and MOP carry 94.5 to 103.0 uA over the seven corners and 87.9 to 106.3 uA over 40 samples at tt, while MFN carries 0.3 to 3.5 percent of the branch.
     - `python -m spicetiles.measure.classab` and tests/test_classab.py (Amplifier, Class-AB bias); the saturation check of M7 and M11 at all seven corners
   * - R29
     - Stepped from 0 V to 3.094 V behind one ladder unit and the 0.75 pF INP capacitor, the follower entered the 0.5 LSB band for good 200.6 ns after the edge at ss_cold, past the 200 ns row. Above about 2 V the NMOS pair slewed alone with a 20 uA tail into 1.77 pF. The sizing's estimate did not evaluate ss_cold with high R and C and left out the INP node.
     - high
     - A step_ladder bench and the project's row settling_follower, at most 200 ns at every corner. The NMOS tail went to 40 uA, the PMOS tail and M5 and M6 to 30 uA, and the NMOS input devices to 30 by 4 um. The sizing evaluates both edges, with the INP node, at ss_cold and ss_hot and holds the slower rising edge to 145 ns. The worst rising settling on the schematic is 143.4 ns at ss_cold and the worst falling 169.8 ns, for 283.5 uA from VDD.
     - settling_follower and settling_follower_fall in signoff/dac.toml; tests/test_step_ladder.py, which holds the bench to a band crossing found in Python from its waveform, checks the whole-half and last-entry cases on synthetic outputs, and holds the sizing's settling within 20 % and its NMOS slew rate within 30 % of the bench (Amplifier, Settling and slew; Amplifier sizing)
   * - R30
     - The least phase margin behind the ladder, 58.4 deg at ff_hot, left 3.4 deg for the layout, while wiring and the input pairs' drawn drains were found to cost 3 to 5 deg, and coupling between the summing branches costs more than capacitance to ground.
     - high
     - Miller capacitors of 1.24 pF, paid for by the faster slew of R29, and a sizing held to 68 deg on its own model. The least phase margin on the schematic is 64.0 deg alone and 62.4 deg behind the ladder, both at ff_hot and 1.65 V. The cost of 10 fF on each summing node and between the branches is tabulated for the layout's budget.
     - phase_margin and phase_margin_ladder on the schematic; `python -m spicetiles.measure.coupling` and tests/test_coupling.py, which holds the cost by Tian's probe to that of the loop broken with an inductor (Amplifier, Phase margin and coupling)
   * - R33
     - A supply step in 1 ns, a 1 us ramp or a 100 ns dip to 2.0 V left the follower of commit 6e7729c in a limit cycle near 120 MHz, OUT swinging 1.1 to 1.9 V peak to peak at up to twice the supply-current row, at six of seven corners. The inner loop of the cascoded Miller compensation through CM2, M12, GN and MON had a damping ratio near 0.03 at tt and 1.65 V. A kick of 200 uA for 3 ns into OUT started the cycle, and one of 100 uA died away.
     - high
     - A series RC across M12, RD of 7.19 kOhm res_high_po from GN to DN and CD of 100 fF MIM from DN to SBR, sized on the model's ring, top sources of 35 uA in place of 30 uA, and 90 uA in place of 100 uA in the output. The startup bench reads at most 0.0074 mV of ripple and the ring's least damping is 0.283.
     - the startup bench and the project's rows startup_ripple and startup_error at every corner and at 1.3, 1.65 and 2.0 V, failing at 20 of 21 points on commit 6e7729c; the ring bench and ring_damping; the sizing's ring table (Amplifier, Inner loop and start-up; Amplifier sizing, Damping network)
   * - R34
     - Under `ngbehavior=hsa`, which signoff sets for every run, each point of the follow bench's DC sweep restarted from gmin stepping. A run took 253 s at tt on one core, against 5 s for the same deck without the setting, with the same err_mv.
     - medium
     - The follow bench ramps INP at 100 V/s in a transient with steps of 10 us at most, and falls back on gmin stepping once, for its first operating point. It reads within 0.004 mV of the DC sweep at tt, ss_cold and ff_hot.
     - tests/test_follow.py, the ramp against the DC sweep of tests/cases/follow_dc.sp run without the setting at tt, ss_cold and ff_hot, with its gmin steppings counted; the gmin steppings of every bench at tt in Run times
   * - R35
     - The startup bench as first planned, a 1 ns step limit and a window reaching back over the event, broke CI's time on two cores.
     - medium
     - Each event's run ends twice the latest onset after it, 1.26 us after the supply step at ss_cold on commit 6e7729c, plus a 1 us window, with a 5 ns step limit, the largest that still caught the cycle after every event on that commit.
     - the startup bench's run time in Run times
   * - R36
     - A damping ratio read from the first peaks of OUT reads the pulse's forced response, 0.027 against 0.209 from the free ring.
     - medium
     - The ring measure takes only the peaks after the pulse ends, removes the main loop's recovery by a running mean over one ring period, and fits every maximum above 1 % of the first.
     - tests/test_ring.py (canned rings of 0.1 and 0.3 on a slow recovery, one just under and one just over 0.15, a single peak, a forced part during the pulse, a missing or garbled waveform); the ring bench's 0.0345 at tt and 1.65 V on commit 6e7729c
   * - R37
     - A ring row judged at 1.65 V alone passes a design that rings at other common modes. On commit 6e7729c the ring grew at 1.3 V at five corners.
     - medium
     - ring_damping at INP of 0.3, 1.3, 1.65, 2.0 and 3.0 V at every corner.
     - ring_damping in signoff/dac.toml and in signoff/crossings.toml
   * - R38
     - signoff reads a quiet follower's ripple of a few microvolts as a figure printed without its unit's prefix and voids the row.
     - low
     - The startup bench lists ripple_mv and error_mv in as_printed.
     - startup_ripple and startup_error met on the mended schematic, 0.0074 mV of ripple at most
   * - R39
     - A run of twice the onset alone has no quiet window at its end, so the window would reach back over the event.
     - low
     - Each run is the event, then twice the latest onset, then the 1 us window.
     - the startup bench's failing run on commit 6e7729c, in Amplifier
   * - R40
     - The plan's body mismatch coefficient of res_high_po, 3.55 % um, is the kit's older value. The kit's model draws the body with 2.06 % um and each head with 6.3 % um^0.5 of its own value.
     - low
     - The ratio limits of r2r_units come from a hand calculation with both of the kit's coefficients, 0.352 % of ratio sigma for the 1.41 um by 42 um unit, against 0.46 % of unit sigma in the plan.
     - tests/test_resistor_values.py, the sigma over 160 samples on the schematic, 0.349 %, within 30 % of the hand value (Resistor arrays); tests/test_stair.py, the sigma of the stair bench's INL and DNL over 40 samples, greatest 0.0126 and 0.0186 LSB, against 0.0103 and 0.0195 LSB from the unit's sigma through a nodal solve, held within a factor of 1.5 (DAC, Mismatch)
   * - R41
     - The kit's sky130A.lydrc codes licon.7, the tap enclosure of a licon, for every licon wider than 0.17 um, so every 0.19 um slot of a res_high_po head fails make feol.
     - medium
     - The deck copy of make feol takes the licons on poly under rpm out of licon.7 alone. licon.1b/c, licon.2b to 2d and licon.8 still judge the slots.
     - tests/test_feol.py (r2r_units clean, a lone tap licon 5 nm short failing licon.7, the slots grown by 5 nm failing licon.1b/c)
   * - R42
     - The ring check's extraction joined poly through a resistor's body, so both ends of every unit read as one net and their labels as a short.
     - medium
     - Poly under poly.res is no conductor in the ring check.
     - tests/test_rings.py (a guarded resistor passes, the same strip without poly.res is a short); r2r_units in make check-rings
   * - R43
     - Magic measures a res_high_po body 80 nm inside each end of poly.res and asks it to be 0.35 um long (P+ poly.1a), so a 0.5 um body, the least that the kit's Magic generator draws, fails signoff's drc. Four 0.35 um by 0.5 um units in a scratch tile failed it eight times.
     - low
     - ResistorArray refuses a body under 0.51 um, the longer of the generator's least and P+ poly.1a with li.5 at each end.
     - tests/test_resistor.py (0.51 um accepted, 0.505 um refused); the same scratch tile at 0.51 um passed signoff's drc and lvs (Resistor arrays)
   * - R44
     - The plan's CI table understated the transients, and its projection for the extracted sign-off was about 8,450 core-seconds of benches, about 95 minutes of .ci/run on two cores against the project's budget of 60. The thd, ring and follow benches ran longer than their figures need.
     - medium
     - The thd bench steps 3.2 us in place of 1 us, the ring run ends 60 ns after the pulse in place of 200 ns after the start, and the follow ramp takes 13 ms in place of 33 ms, in the same 10 us steps. The unit tests spread over the cores with pytest-xdist. AC and transient factors of extraction are measured on the first extracted amplifier.
     - tests/test_thd.py (3.2 us against 1 us within 0.05 dB at tt and on sample 13); tests/test_ring.py (60 ns against 200 ns within 3 % at tt, ss_cold and ff_hot, at 1.65 and 2.5 V, and 0.030 to 0.040 on the limit-cycle netlist of commit 6e7729c); tests/test_startup.py (a ripple over 1 mV on the same netlist); tests/test_follow.py (the ramp against the DC sweep within 0.02 mV); Run times
   * - R45
     - The output_shrunk fault as planned misses settling but breaks THD. MON and MOP cut from 3 fingers to 1 read THD -37.5 dB at ss_hot against -89.0 dB unpatched, by clipping, while the follower's settling behind one ladder unit moved from 146.7 to 147.1 ns at ss_cold.
     - low
     - The fault divides the finger count of both output devices by 3 and must fail spec:thd.
     - not built yet (the output_shrunk fault in signoff/dac.toml, with the amplifier's post-layout rows)
   * - R46
     - The ring and start-up rows left out the PMOS side's weak region. The ring is least damped between 2.4 and 2.6 V at every corner tried, and neither row had a point between 2.0 and 3.0 V.
     - medium
     - A 2.5 V point in ring_damping, six points in all, and in startup_ripple and startup_error, four points each, in signoff/dac.toml and signoff/crossings.toml. No point is removed, and the shortenings of R44 pay for the new runs.
     - ring_damping, startup_ripple and startup_error at every corner and point, least damping 0.216 at ff_cold and 2.5 V on commit db910f3 (Amplifier, Ring and start-up at every point); the same rows at the corner crossings (Corner crossings)
   * - R47
     - DN, the middle node of the damping network, is as sensitive to coupling as GN, and the floorplan put RD beside the summing mirror, far from CD. 10 fF from BL to DN costs 0.88 deg at ff_hot and 1.65 V behind the ladder, against 0.87 deg from BL to GN.
     - medium
     - The coupling measure places 10 fF from DN to ground and from BL to DN. The floorplan puts RD at the GN end beside MON and CD beside CM2 and RD, so that DN is short, and keeps DN apart from BL as it does GN.
     - tests/test_coupling.py (BL to DN and DN to ground by the Tian probe against the loop broken with an inductor, within 0.3 deg); the coupling table (Amplifier, Phase margin and coupling); not built yet (the amplifier's extracted net table)
   * - R48
     - A stair bench of 16 operating points costs 16 gmin steppings a run, because ngspice starts every `op` from nothing. 16 `op` runs with `alter` on the follower at tt made 32 lines of gmin stepping and took 29.4 s, against 2 and 4.6 s for one.
     - medium
     - The stair bench holds each code in one transient for long enough to settle and reads the output at the end of each hold. A test holds it to the 16 operating points within 0.01 LSB at tt.
     - the stair bench, one transient of 4.41 s a run with at most one gmin stepping; tests/test_stair.py, one gmin stepping in its run.log under `signoff sim` against 16 for the 16 operating points, and its levels within 0.01 LSB of them at tt (DAC, Run times)
