Design review
=============

The plan was reviewed before design work by readers who had only the specification,
the locked limits and the plan, and a second reading of the plan added three cases. One
more case (16) was found in the first whole-core simulation and changed the power-up
sequence, and one (17) in the first whole sign-off run changed the access timing, so both are
entered here with the others.
Each case below names the fix that went into the design and the bench row that
covers it. The status is that of the covering row in the whole sign-off run of commit f9bcab5,
as the README's table of results gives it.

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
     - aging bench, agreement row (at least 90%)
     - not built
   * - 7
     - The aging shift can be lost by a reset, erased by setting delvto, or
       reversed by its sign.
     - blocks model_flips
     - After the reset, each conducting pull-up's delvto is set to its read-back
       value minus 20 mV.
     - aging bench, mean shift and device count rows
     - not built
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
     - WLEN passes a dummy predecoder stage sized for the load of all sixteen NORs.
     - ``readwrite.wl_unselected_v``, own row (at most 0.1 V)
     - met at all five corners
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
