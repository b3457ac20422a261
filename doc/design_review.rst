Design review
=============

The plan was reviewed before design work by readers who had only the specification,
the locked limits and the plan, and a second reading of the plan added three cases. One
more case (16) was found in the first whole-core simulation and changed the power-up
sequence, and one (17) in the first whole sign-off run changed the access timing, so both are
entered here with the others.
Each case below names the fix that went into the design and the bench row that
covers it. The status of cases 1 to 17 is that of the covering row in the whole sign-off run of
commit f9bcab5; the README's table of results gives each row's figure from a later run. Cases 18 to 36 come from the review of
the first whole circuit and later runs. Their status is from the whole sign-off run of commit ea984f6
(schematic) unless it names another run: the whole sign-off runs of commits eae7529,
5d2a9ba, 0424346, 5867ef0 and 2db27c7 (CI on a clean clone, schematic) or a design run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 18 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With the kit's nMOS mismatch factor, a 0.84/0.15 pull-down carries as much
       offset as the pull-up, so the pull-ups hold only half the offset variance.
     - blocks the function
     - Pull-downs 1.7/0.3 and access devices 0.6/0.3 in the bit cell.
     - ``ramps.follow_pct``, row pullup_share (at least 90%)
     - met at four corners, 87.9 and 90.2% at sf_hot (pending)
   * - 2
     - Bitlines held at VDD during power-up charge both cell nodes through the
       access devices, and the pull-downs then split them by far more than the
       pull-up offset.
     - blocks the function
     - BLDIS holds every bitline at VSS until RDY, and precharge to VDD follows.
     - ``ramps.split_mv``, row node_split (at most 5 mV)
     - met at tt, missed elsewhere: 90 to 95 mV at ff_hot, 15 to 17 mV at sf_hot, 6.4 to 7.0 mV at ss_cold and fs_cold (pending)
   * - 3
     - Once the header conducts, its gate follows a still-rising VDD, so the VDDA
       slope depends on the board ramp.
     - blocks ramp_flips at ff_hot
     - A current-starved delay holds the header off until the board ramp is over.
     - ``header.slope_diff_pct``, own row (at most 2%), and ramp_flips
     - met at all five corners
   * - 4
     - Releasing the clamp at PORB lets the Miller capacitor pull VDDA below ground
       while HG falls by a threshold.
     - blocks the power-up
     - The clamp holds VDDA until a small replica of the header starts to conduct.
     - ``header.vdda_min_mv``, own row (at least -50 mV)
     - met at all five corners
   * - 5
     - Cells written with ones keep about 0.3 V after 1 us off and return the
       written data as the fingerprint.
     - blocks the function
     - FLUSH raises every wordline onto grounded bitlines while PORB is low.
     - ``remanence.unlike_pct``, own row (at most 3%)
     - met, 0 and 0.39% at tt
   * - 6
     - The model and the transistors compare two independently drawn arrays if the
       model takes its thresholds from block simulations.
     - blocks model_flips
     - The model reads each cell's thresholds from the transistor run itself.
     - ``aging.likelier_pct``, own row aging_likelier (at least 90%)
     - met, 98.4 and 99.2% at tt (whole run of 0424346)
   * - 7
     - The aging shift can be lost by a reset, erased by setting delvto, or
       reversed by its sign.
     - blocks model_flips
     - After the reset, each conducting pull-up's delvto is set to its read-back
       value minus 20 mV.
     - ``aging.shift_mv`` and ``aging.shifted_devices``, own rows aging_shift and
       aging_devices (19.9 to 20.1 mV, exactly 256); the bench fails if a pull-up moved
       the wrong way or on the side that does not conduct
     - met, 20.0 mV on 256 pull-ups in both tt samples (whole run of 0424346)
   * - 8
     - The core's supply current holds the header and detector bias, misses the
       bitline share and carries Miller current just after RDY.
     - blocks array_leakage falsely
     - Leakage is the header's drain current plus the bitline precharge currents,
       2 us after RDY, with the rest printed apart.
     - array_leakage, with ``leakage.other_ua`` beside it
     - missed, 1.056 and 1.058 uA against 1 uA (pending)
   * - 9
     - A delay-chain SAE timed for ss_cold lets the bitlines swing fully at typical,
       which costs most of the read power margin.
     - degrades read_power margin
     - A replica bitline fires SAE and ends the wordline. Write data registers are
       clocked on writes only.
     - ``readpower.bl_swing_v``, own row (at most 0.5 V), and read_power
     - missed at tt, 1.75 and 1.76 V (pending); read power met at 194 uW
   * - 10
     - WLEN reaches the row NORs before a new address has been predecoded, so the
       old row's wordline pulses.
     - can fail checkerboard at ss_cold
     - WLEN enters the high predecoders, so it passes as many stages as a new address.
     - ``readwrite.wl_unselected_v``, own row (at most 0.1 V)
     - met at ss_cold, sf_hot, ff_hot and fs_cold, at most 0.059 V (readwrite on commit 39bcf50)
   * - 11
     - Counting every run, CI takes 35 to 45 minutes against a 30-minute aim.
     - misses the 30-minute aim
     - Long benches start first, and faults are aimed at short benches.
     - wall time printed by CI
     - missed, the whole runs took 70 and 74 minutes (pending)
   * - 12
     - If ``reset`` redrew the kit's mismatch, every two-run figure would compare
       different arrays.
     - would void ramp_flips, temperature_flips, model_flips
     - None needed if the sample holds.
     - ``ramps.repeat_flips``, own row (exactly 0)
     - met at all five corners
   * - 13
     - On a 10 us board ramp the header starts while VDD is still rising, so the
       ramp again reaches the fingerprint and readout starts below the supply range.
     - blocks the function on slow ramps
     - The start delay is at least 4.5 us at ff_hot, longer than the rest of a 10 us
       ramp after the detector trips.
     - ``header.start_margin_us`` and ``header.delay_us``, own rows
     - met at all five corners
   * - 14
     - A dip of a few nanoseconds below the detector level gives a flush just as
       short, RDY stays high and user data goes out as the fingerprint.
     - blocks the function after dips
     - The detector's fall is latched, PORB stays low for a minimum flush time, HG
       returns to VDD and the delay stage and clamp are reset.
     - ``header_dip.dip_porb_low_ns`` and ``header_dip.dip_rdy_fell``, own rows
     - met at all five corners
   * - 15
     - With CLK parked high through power-up, unreset access registers can wake as
       an access and open a wordline or a write while the cells resolve.
     - blocks the function when CLK is parked high
     - The access and write registers are reset while RDY is low, so WLEN, WEN and
       SAE are low until RDY.
     - parked bench, CLK, EN and WE parked high from the start: ``parked.flips``
       (exactly 0), ``parked.wlen_max_v`` and ``parked.wen_max_v`` (at most 0.1 V)
     - WLEN and WEN met (below 0.4 mV after PORB rises); one cell of 512 powered up differently in one tt sample (pending)
   * - 16
     - FLUSH ends when PORB rises, 7 us before the header starts. The falling wordlines
       kick every floating cell node 0.26 V below ground, and the nodes creep back at
       rates set by the access devices' thresholds, so the two nodes of a cell are tens
       of millivolts apart when VDDA rises.
     - blocks the function
     - PORB is released with the header's clamp, once the header conducts, so FLUSH
       holds the cells on grounded bitlines through the dead time.
     - ``ramps.split_mv`` (node_split) and ``ramps.follow_pct`` (pullup_share)
     - met at tt (0.0004 and 0.48 mV), missed at the other corners (pending)
   * - 17
     - In back-to-back accesses the access phase rose with the clock, before the
       address registers had switched, so the selects and WLEN decoded the old
       address for a moment and a write went into both columns of its row.
     - blocks checkerboard at ss_cold and sf_hot
     - The access phase starts from the clock through a kit delay buffer longer than
       the registers' clock to Q.
     - ``readwrite.wsel_overlap_v``, own row write_select_overlap (at most 0.1 V),
       and checkerboard
     - met at all five corners, no bit errors and at most 22 mV of overlap
   * - 18
     - The leakage bench probed the detector's hysteresis switch instead of the header
       device, so the figure held the divider's current and missed the array's own.
       With regular-Vt pull-ups the array alone would leak about 1.0 uA at ff_hot.
     - blocks array_leakage
     - The bench sums the drain current of the header device XH and the precharge
       devices. The pull-ups are high-Vt (pfet_01v8_hvt 0.42/0.15).
     - array_leakage, and a test of the deck generator that the first probe is XH
     - met, 0.016 uA at ff_hot in the whole run of eae7529
   * - 19
     - On 10 us ramps the detector's level and hysteresis hold its lag. On 1 ms ramps
       the hysteresis was 6 mV at ff_hot.
     - fails detector_level and detector_hysteresis
     - The hysteresis switch is driven from LOW, so the loop through the detector
       regenerates. The header bench adds a 1 ms rise and fall.
     - detector_level and detector_hysteresis on the 1 ms ramp, own rows on the
       10 us ramp beside them
     - met at all five corners, 1.128 to 1.446 V and at least 95 mV on the 1 ms ramp (eae7529)
   * - 20
     - sense_150mv passed at 1 of 2 polarities, so a latch stuck on one side passed.
     - hides a sense amplifier fault
     - Bound at 2.
     - sense_150mv
     - met, 2 in every sample (eae7529)
   * - 21
     - The header bench held the wordlines low from time zero, while in the core they
       fall at the header's start.
     - hides the margin of vdda_lowest
     - The header bench drives its wordlines from the real row decoder on FLUSH.
     - vdda_lowest, and an own row for the wordlines' margin before the header starts
     - met at all five corners, lowest VDDA -0.17 mV and wordline margin at least 4.00 us (eae7529)
   * - 22
     - Half the reads of readwrite expected the value already on CQ, and column 0 was
       timed on one read.
     - hides checkerboard and access_time faults
     - Reads in the order 0, 1, 3, 2 and so on, and 1, 0, 2, 3 for the inverse, so
       every read changes CQ and both columns are timed alike.
     - checkerboard, access_time, and a test of the expected-data sequence
     - met, no bit errors at five corners, access 1.75 to 3.83 ns (eae7529)
   * - 23
     - seq_cosim counted response errors only while RESP_VALID was high, so
       RESP_VALID stuck low passed.
     - hides a sequencer fault
     - The distance of the valid cycle count from 256 is added to the errors.
     - seq_cosim_response
     - met at tt and ss_cold (eae7529)
   * - 24
     - The remanence figure did not check that the ones were written.
     - hides the remanence case
     - The figure is void unless every cell holds the written one.
     - remanence, and a test with one failed write
     - the figure is void-checked; remanence 0% in both tt samples, every cell written (eae7529)
   * - 25
     - The macro sampled the cells after the first read of row 0.
     - hides a read disturb
     - The cells are sampled when the sequencer first raises CEN.
     - function, function_tt
     - met: no error in all ten macro runs of the whole run of eae7529, after the board clock
       moved out of the co-simulated image (note "Time reversal in the co-simulation shim voids
       macro runs"); a cell left at its metastable point until the first read is now settled
       after RDY (note "A cell left at its metastable point after RDY")
   * - 26
     - FLUSH ended as the header started, so all sixteen wordlines fell in 0.1 ns and
       kicked the cell nodes 150 to 250 mV below ground just as VDDA started.
     - fails node_split and pullup_share
     - FLUSH ends with the flush timer, which starts only once VDDA is below 50 mV,
       and the wordlines fall through a current-limited return in about 3 us, at ground
       at least 2 us before the header starts.
     - node_split, pullup_share, own rows wordline_margin (at least 2 us) and
       node_level (at most 20 mV)
     - met: node_split at most 4.67 mV (ff_hot), node_level at most 17.3 mV, pullup_share
       98.0 to 99.6% and wordline_margin at least 2.94 us, in the whole run of 5d2a9ba, after
       the slower fall (note "Node split at ff_hot")
   * - 27
     - The replica bitline tripped late and the SAE buffers were slow, so the data
       bitlines swung 1.75 V.
     - fails bitline_swing, endangers read_power after extraction
     - A replica wordline driven like a data wordline, twelve replica cells on a short
       replica bitline, and RBL driving the SAE pull-up itself.
     - bitline_swing, read_power, own row sae_split (at least 150 mV)
     - met: read_power 196.95 and 198.34 uW, bitline swing 0.34 and 0.39 V (readpower at tt),
       sae_split 172 mV at ff_hot, up to 360 mV, in the whole run of eae7529
   * - 28
     - With CLK held high after a read, RBL floated, leaked up into the detector and
       reopened the wordline every 2.9 us at ff_hot.
     - a silicon failure no bench saw
     - RBL is precharged whenever no read is under way, so the detector is held off.
     - parkedread bench, own row wordline_parked (at most 0.1 V)
     - met, below 10 uV at every corner (eae7529)
   * - 29
     - The array had no dummy cells, so an edge skew could never show in simulation.
     - a silicon skew
     - A ring of dummy cells in the layout and the schematic.
     - LVS of the drawn array
     - LVS match of the drawn array, 2052 devices
   * - 30
     - The header's Miller loop had no stability row.
     - a row the check asks for
     - headerloop bench, Tian's method at mid-ramp with the array as load.
     - header_phase_margin
     - met, 97.7 to 101.3 degrees (eae7529)
   * - 31
     - A current-limited wordline return left in place after power-up would leave two
       rows on at once.
     - blocks the function
     - A full-size footer bypasses the limiter while RDY is high.
     - the macro reads rows 0 and 1 in turn just after READY; wordline_unselected
     - met, no error in all ten macro runs of the whole run of eae7529 (see case 25)
   * - 32
     - After a dip from the ready state HG started at 0 V, and a timed FLUSH could end
       with VDDA still up.
     - fails the power-up after a dip
     - HG and the clamp gate are tied to VDD while the header is off, and the flush
       timer starts only once VDDA is below 50 mV.
     - header_dip at every corner, own row dip_flush_after_clamp
     - met at all five corners, PORB low at least 5.89 us and the flush at least 516 ns after the clamp (eae7529)
   * - 33
     - Dummy cells with state would draw crowbar current.
     - fails array_leakage of the drawn array
     - Every dummy terminal on VSS except the n-well.
     - array_leakage of the array's own configuration (arrayleak)
     - met, 0.0028 to 0.0151 uA (array configuration, eae7529, extracted)
   * - 34
     - The replica wordline had no port on the array.
     - blocks the function
     - RWL port on the array, a seventeenth driver in rowdec and RWLEN from ctrl.
     - checkerboard
     - met, no bit errors
   * - 35
     - The ten macro runs alone needed more than the two-hour limit on two cores.
     - fails CI on a two-core machine
     - Powered-state starts, the core clock gated by the sequencer, the board clock
       as an analog source read through the input bridge, only the needed nodes saved,
       device bypass in the clocked benches, eight runs at once.
     - CI's printed wall time, and the table of bench times in the CI time document
     - missed, 7171 s on 8 cores and about 875 minutes of runs in the whole run of 2db27c7
       (pending)
   * - 36
     - Kit cells in our blocks simulated plain; reads timed from the core's CLK.
     - hides access time
     - Read path with every kit cell extracted, timed from the CLK pin; latch enable from
       two inverters, CQ from QB through an inverter.
     - read_path, access_time_kit_layout
     - met, 4.68 ns at ss_cold (2db27c7)
