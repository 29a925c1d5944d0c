Design review
=============

The plan went through two reviews before design work, each working concrete cases by hand against
the requirements. Two more cases came out of simulation, one when the first circuits were joined and
one when the logic was started without a reset, and the first cut, the drawn core and revisions 2
and 3 of the plan were reviewed again. Each case is kept below with its severity, the fix, and the
test or run that covers it. Rows are those of ``signoff/olpf.toml`` unless another configuration is
named, and own tests are named as ``make test`` prints them. Figures named "CI run" come from the CI
run on a clean clone of commit 942851d, and those of findings 27, 34, 35, 37, 39 and 40 from the
runs they name, the last CI run being that of commit 3d403fa.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - CCII out of headroom at slow, 1.62 V, -40 C with Y near 1.01 V, because regular-Vt followers and a
       diode stacked on X leave no VDS.
     - serious
     - Input DC narrowed to VDD/2 +/- 50 mV. The translinear loop uses nfet_01v8_lvt and pfet_01v8_lvt
       in weak inversion.
     - Row ``ccii_headroom`` (least VDS - 4 UT over Y = VDD/2 +/- 0.1 V, at least 100 mV at the slow
       corner, 118.7 mV in the CI run). At ss with low passives it read 92.9 mV on the schematic, and
       110.9 mV once the n level-shift chain was widened (crossings note, block benches).
       Rows ``peaking`` and ``dc_tracking`` at vin_ofs = +/-50 mV.
   * - 2
     - Regular-Vt bank switches below threshold near mid-rail at slow, so a group takes tens of us
       to charge.
     - serious
     - lvt transmission gates scaled with group size.
     - Row ``bank_switch_rc`` (Ron C at most 0.5 us, TOP from 0.6 to 1.1 V) and row ``bank_leakage``
       (at most 1 nA at fast, 85 C).
   * - 3
     - A bias guard with a +/-20% window fails a healthy bias at slow and fast.
     - serious
     - Every bench that starts from an operating point compares Ib with 0.42 uA x T / 300 K and
       prints an ERROR line below half of it, which voids the run.
     - response, psr, offset, supply, settle, vmid_loop and the block benches at every corner.
       startup also fails if the start-up device carries over 1% of Ib at the end.
   * - 4
     - Supply rejection at 100 kHz does not close at fast, code 0: VMID ripple, the Y-input well and
       drift currents add to -39.7 dB.
     - serious
     - Divider pole at or below 5 kHz, Y-input pfet well tied to its source, 20 fF from VDD into N1,
       VC and VOUT carried in the schematic as an estimate. In simulation the bias current moved
       25%/V and the OTA input pair coupled 12 fF from VDD into VC, so the bias multiplier and the
       OTA input pair were cascoded, and the CCII fold and reference were tied off VDD.
     - Rows ``psr_100k`` and ``vmid_rejection`` at every corner on the extracted core (see second
       review, case 1, and finding 26).
   * - 5
     - Code 0 lands 11% low when the node parasitics add to the bank.
     - serious
     - The fixed unit of each bank gives up its node's parasitic through ``trim_pf``.
     - Row ``corner_accuracy`` at tt and ``tuning_ratio`` at every corner.
   * - 6
     - Matching the Z+ copy needs large mirrors, whose poles raise Q at code 0.
     - serious
     - Folded X stage with fast mirrors. The budget itself was too loose, see case 3 below.
     - ``ccii_dc`` prints the Z+ phase at 50 kHz. Rows ``peaking`` and ``inductor_stability`` at
       every corner. Row ``model_corner`` at every corner, whose model takes the Z+ phase and the
       node capacitances from block simulations.
   * - 7
     - OTA output and Z- errors reach VOUT - VIN through R.
     - serious
     - Cascoded OTA outputs and Z copies.
     - Row ``ota_output_error`` (at most 3 nA at vin_ofs = +/-50 mV), ``ccii_dc`` quiescent currents,
       and row ``dc_tracking``.
   * - 8
     - A skewed code bus can read 0 or 7 for one period and close HOLD of a connected group.
     - serious
     - Two-flop synchronizer, a code is taken after two equal samples and latched, reset release
       synchronized.
     - Own test ``olpf_ctrl_reset`` (a one-sample code is never applied, CONN and HOLD never high
       together, reset released at ten phases). Row ``logic_bench``, whose self-checking testbench drives
       skewed code changes, one-sample glitches and resets in mid-sequence, and the planted fault
       ``first_step_makes``.
   * - 9
     - An unstable pole pair passes the peaking row.
     - serious
     - The phase at each code's corner must lie between -135 and -45 deg.
     - Row ``inductor_stability``. It caught the first CCII, whose code 0 read +161 deg at tt (response
       bench, signoff sim).
   * - 10
     - A code change steps VOUT by (VOUT - VMID) dC / C.
     - minor
     - Input DC range narrowed, which bounds the step at 45 mV.
     - The settle bench changes code 1 to 2 under the filter. The settle_step bench of ``make
       datasheet`` changes 0 to 7 and 7 to 0 at VIN = VDD/2 +/- 50 mV, at tt, slow and fast, outside
       CI. The step reads 40.9 to 46.0 mV and recovers within 261 us.
   * - 11
     - A static code with no clock leaves k = 1.
     - minor
     - READY output. CLK must give five edges after a reset or a code change.
     - Own test ``olpf_ctrl_reset`` counts the edges to READY. Row ``logic_bench`` stops CLK three
       edges into a change. The settle_clkstop bench of ``make datasheet`` (tt, outside CI) reads
       READY low and code 0 still applied after three edges.
   * - 12
     - DC error grows at the ends of the input range.
     - minor
     - As case 7.
     - Row ``dc_tracking`` at vin_ofs = +/-50 mV.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Tuning ratio and supply rejection bind on the extracted core, but the benches see the schematic
       core, so layout coupling into VC would go unseen.
     - serious
     - The core is drawn in Magic, and every whole-IP bench simulates the capacitance extracted from
       it in the same run (the layout key of ``olpf_core`` in ``signoff/olpf.toml``). A run fails
       when the extraction fails.
     - Rows ``tuning_ratio``, ``psr_100k`` and ``psr_10m`` at every corner on the extracted core, and the
       core's own configuration (DRC, LVS, extraction, ``inductor_phase``, ``cl_fixed_unit``). signoff's
       DRC checks no antenna rules.
   * - 2
     - CONN and HOLD reversed between the logic and the banks, so code 1 gives k = 5, and no row joins
       the logic to the corner.
     - serious
     - The settle bench loads codes 1 and 2 through olpf_ctrl and times a 10 mV step after each. The
       50% times must stand in the ratio 3/2.
     - Row ``code_through_logic`` and the planted fault ``reversed_code_bus``, which read 59% against
       the 15% limit in a settle run at tt on a patched copy.

Found in simulation
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 3
     - The plan allowed 0.95 us of loop delay (Q = 0.85). Near Q = 0.707 the -3 dB corner moves about
       1.3% per 1% of Q, so that delay puts code 0 about 20% high against the 10% corner row.
     - serious
     - The Z+ path and the OTA are held near 0.1 to 0.15 us together at tt.
     - Row ``corner_accuracy`` at tt. ``ota_dc`` and ``ccii_dc`` print each block's delay.
   * - 4
     - Without RST_N at power-up, olpf_ctrl can raise READY with a group connected and held.
     - serious
     - None in the RTL, whose READY compares the pins with the applied setting; RST_N is held low at
       power-up.
     - Not covered: every logic bench asserts RST_N.

Review of the first cut and of revision 2
-----------------------------------------

The first cut was reviewed against its own runs and at further crossings, and revision 2 of the plan
(loop-delay cancellation in the C_L bank) was reviewed by arithmetic. Findings 13 to 23 are that
review's. Findings 24 and 25 came out of drawing the core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13
     - The offset cannot close by sizing. At the 0.11 us Z+ delay that code 0 needed, the Z+ mirrors
       left about 5 nA sigma of imbalance (5.44 mV at tt, 4.83 at slow, 6.02 at fast).
     - serious
     - R_z in series with every C_L unit cancels the loop delay, and the Z+ copy and OTA mirrors are
       sized for matching.
     - Row ``offset_sigma`` at tt, 2.23 mV on the extracted core in the CI run. 30-sample runs on the
       schematic at commit 84307c9, outside CI: 1.94, 1.72 and 2.14 mV at tt, slow and fast
       (datasheet).
   * - 14
     - The offset needs about 0.6 us of Z+ delay with the landed device types.
     - serious
     - Z+ p mirror at W/L 40 and 180 um2, n copies at L = 20 um, about 0.4 us of Z+ delay.
     - As 13. ``ccii_dc`` prints the Z+ phase at 50 kHz.
   * - 15
     - The loop delay follows Rb and the gate oxide, R_z Cu the poly and the MIM, so the residual moves
       over the crossings.
     - serious
     - Delay held near 0.5 us, where the residual stays within the budget.
     - Response on the extracted core at every crossing (crossings note, commit 5d569c3): peaking at
       most 0.16 dB and tuning ratio at least 7.83. Configuration ``signoff/olpf_crossings.toml`` at
       the two worst crossings in CI.
   * - 16
     - R_z in the shared bank cell would cost about 30 dB of rejection at 10 MHz in C_S.
     - serious
     - R_z lives in olpf_bank_rz, the C_L bank only. C_S keeps olpf_bank.
     - Row ``psr_10m`` at every corner, extracted core.
   * - 17
     - The parasitic at VC sits outside every R_z, so code 0 sees a shorter zero.
     - minor
     - The fixed unit's R_z is 58 um long against 41 um for the others (1.41 times, where the plan's
       estimate was 1.14), taken from the code 0 phase of the extracted core.
     - Response at codes 0 and 7, rows ``corner_accuracy`` and ``tuning_ratio``.
   * - 18
     - An always-on gate on the fixed unit adds Ron Cu to code 0 only.
     - minor
     - The fixed unit has no gate, and each group's Ron counts in its own zero.
     - Response at slow and fast.
   * - 19
     - R_z is a noise source, about 0.9/k of the noise of R at the corner of code k.
     - minor
     - The model carries the noise of R_z in the C_L bank's admittance at VC.
     - The model bench at tt sets its noise beside .noise of the whole IP (datasheet, Output noise).
   * - 20
     - Supply rejection at 100 kHz misses at cold, low-supply crossings.
     - serious
     - The weak-inversion OTA load keeps the input cascode out of triode when cold (44.4 and 45.9 dB
       there on the schematic). On the extracted core, rail shields keep the supply-side tracks off
       the substrate and off VC (finding 24), and finding 26 closes the rest.
     - psr at every crossing on the extracted core (crossings note), configuration
       ``signoff/olpf_crossings.toml``, and row ``psr_100k`` (47.7 dB at fast in the CI run).
   * - 21
     - CI peaked at 17.8 GB of RAM on 8 cores, because each eight-IP AC run held about 2.2 GB.
     - serious
     - The AC benches step one IP through the codes with ``alterparam`` (0.29 GB a run).
     - CI's measured peak, 5.2 GiB in 1106 s (18.4 minutes) on 8 cores, in the README.
   * - 22
     - VOUT - VIN read 21 mV sigma from the OTA output mirrors.
     - minor
     - OTA output mirrors sized for matching once their delay is cancelled.
     - Offset bench figure ``vout_vin_mv``, 8.48 mV on the extracted core at tt (``make datasheet`` at
       commit 0959384), against the plan's 9 mV of revision 3 (datasheet).
   * - 23
     - vmid_loop copied the wiring of olpf_analog and drifted (C_S trim 1.5 against 1.1 pF).
     - minor
     - olpf_analog wraps olpf_filter, and vmid_loop instantiates olpf_filter itself.
     - Row ``vmid_stability``.
   * - 24
     - The drawn core lost about 10 dB of rejection at 100 kHz against the schematic (37.3 dB at fast),
       spread over many nets. The fringe of supply-side tracks reached the substrate, and the channel
       under the C_L array coupled VDD into VC.
     - serious
     - A VDD shield beyond the last supply-side track and a VSS shield under the first VSS-side track
       of every channel and column. VDD reaches N1, VC and VOUT through 4.1, 2.5 and 1.7 fF. The 58
       P units on pbias are contacted on top only, inside their well, and four lvt gates from pbias
       to VDD hold it on the supply against the 146 fF that it keeps to VSS (extraction of
       ``make datasheet`` at commit 0959384).
     - Row ``psr_100k`` on the extracted core, 40.20 dB at fast at commit d898f45 (39.78 dB before
       the pbias decaps, see the design failures note). A trial that moved the VDD tracks next to
       N1, VC and VOUT moved the row, which shows that the whole-IP benches simulate the extraction.
   * - 25
     - Magic extracts metal4 over metal3 under every MIM top plate, about 0.58 pF a unit (4.6%), which
       looks like double counting of the MIM's own area.
     - minor
     - None. The extraction is taken as it stands, and the fixed-unit trim and R_z come from it.
     - Row ``cl_fixed_unit`` of the core configuration, and ``tuning_ratio`` on the extracted core.

Review of the drawn core and of revision 3
------------------------------------------

The drawn core was reviewed against a clean-clone CI run of commit 5758632 and against response and
rejection runs with the extracted core at eight further crossings. Revision 3 of the plan was then
reviewed by arithmetic. Findings 26 to 33 are the first review's and 34 to 41 the second's. The trim
(34, 35, 40) is built but for the per-group R_z trim, and the stopband (27, 39) is not mended, since
no fast Z- path is built. What is not built or not met stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - psr_100k missed at the cold, low-supply crossings on the extracted core: 38.0 dB at ss, 1.62 V,
       -40 C with low passives and 39.1 dB at ff, 1.62 V, -40 C with low passives.
     - serious
     - The dominant path was the CCII's X-to-Y voltage moving with VDD through its n-side level
       shift, a source in series with the inductor. Every P unit of the conveyor ends in a 2/0.5
       drain piece that saturates and shields the long pieces from VDD, and the wells of the fold
       diodes sit on their sources (design failures note, section Supply rejection at the crossings,
       attempts 8 to 13).
     - Configuration ``signoff/olpf_crossings.toml`` (response and psr at the worst crossings, psr at
       vin_ofs = -50, 0 and +50 mV), row ``psr_100k_input_ends`` at slow, and the crossings note on
       the extracted core. The least psr_100k over the eight crossings
       is 45.7 dB at vin_ofs = 0 (``signoff sim sweeps/crossings.toml psr`` at commit e8d6524).
   * - 27
     - The Z- delay puts C_b = tau / R1eff across the inductor, so the stopband stands up to 27 dB
       over the ideal second order.
     - serious
     - Not mended. Four attempts are in the failures note. A split X stage, a transconductor on
       the voltage across R1 and a mix of the two each cut the Z- lag, but broke the Z+ match, alpha
       or the headroom. A 0.4 pF gate capacitor on X, through which Z- takes s C V(X) out of VOUT
       and cancels part of C_b, lifted codes 2 to 7 over 48 dB at tt and fast. It was taken out
       again when the offset row missed with it in a CI run, which is most likely a new draw of
       the mismatch but was not proven. The trimmed R1 and bias cost a further 3 to 5 dB at codes
       1 to 4, which is not traced.
     - Rows ``stopband`` (at least 48 dB at every corner) and ``zn_delay`` (at most 0.15 us at slow),
       both on the pending list with their figures.
   * - 28
     - code_through_logic read 16.74% at slow and +50 mV, where it was not judged, and the IP was still
       settling when the first step came.
     - serious
     - The code 1 to 2 change kicked VOUT by about 10 mV, and the old deck stepped the input 140 us
       later. The settle bench now powers up from a 1 us ramp, waits until VOUT has settled, and
       only then loads the codes. The VMID supply filter gets a fast charge at power-up that the
       bias ends. The rest of the start-up at slow is the
       conveyor's internal bias lines charging from unit currents, so the plan's 300 us is missed
       there while the 1000 us row holds.
     - Rows ``code_through_logic`` at vin_ofs = -50, 0 and +50 mV, ``ip_startup`` at every corner and
       ``ip_startup_slow_ramp`` (1 ms ramp, slow). In the CI run: the start-up takes at most 220, 376 and 152 us at tt, slow and fast, and the k ratio errs by at most 0.53%.
   * - 29
     - READY stayed high after a CODE change while CLK was stopped.
     - serious
     - READY is the registered flag of the sequence ANDed with a comparison of the CODE pins and the
       applied code, so it falls without a clock edge and rises only after the sequence.
     - Row ``logic_bench``: the self-checking testbench changes CODE with CLK stopped and checks that
       READY is low before any edge, and runs a controller that clocks only until READY. The RTL
       before the change fails it.
   * - 30
     - Benches held ports where they never sit: the bias start-up bench loaded NB and PB with one
       device, ccii_dc held ZP at VDD/2 + vin_ofs, ccii_headroom held ZN at VDD/2, and psr was judged
       at vin_ofs = 0 only.
     - minor
     - The start-up bench powers up a whole olpf_analog on each ramp. ccii_dc holds ZP at VMID,
       ccii_headroom lets ZN follow Y, and psr is judged at the input ends at slow and at the
       crossings.
     - Rows ``bias_startup``, ``ccii_copy_error``, ``ccii_headroom``, ``psr_100k_input_ends``.
   * - 31
     - The flow's fast corners stop at 1.95 V, below the 1.98 V top of the supply range.
     - minor
     - The kit's sky130_fd_sc_hd Liberty stops at 1.95 V. The README states that the 1.95 V views
       stand in, with the hold slack at 1.65, 1.76 and 1.95 V.
     - Rows ``logic_setup`` and ``logic_hold``.
   * - 32
     - The record had gone stale (offset, R_z ratio, a row name, the pbias capacitance, crossings of
       changed cells, antennas, set-up paths).
     - minor
     - Every figure in this note, the datasheet and the README was brought to the run that made it.
       signoff's DRC checks no antenna rules, which the README and the datasheet now say. The set-up
       script takes its Python packages from apt where pip is refused and names no machine path.
     - The CI run named in the README.
   * - 33
     - A code change kicked VOUT by 41 to 46 mV, since the off groups of C_S waited at VMID.
     - minor
     - olpf_follow, a cascoded five-transistor follower of VOUT, drives the HOLDV of the C_S bank.
     - Rows ``code_step`` (0 to 7 and 7 to 0 at vin_ofs = +/-50 mV, CLK stopped after READY) and
       ``follow_phase_margin``. In the CI run the step is at most
       1.25 mV and the phase margin at least 69.7 deg.
   * - 34
     - A trim that scales Rb undoes the delay cancellation.
     - serious
     - A trial of both ways at slow_fast_passives and fast_slow_passives chose the first way. The
       second left the residual at -0.29 us and parted code 0 from the others by 4.6% at t = 0.73.
       R, R1 and the core's Rb are trimmed. The per-group R_z trim is not built, because its
       switches would put about 100 fF of VDD into VC, so code 0 parts from codes 1 to 7 at the
       ends of the trim range.
     - Rows ``trimmed_corner_error`` and ``trimmed_peaking`` of the ``trim`` bench, and pending key
       ``rz_trim``.
   * - 35
     - A one-point trim cannot hold 4% over temperature.
     - serious
     - TRIM[4:0] with t = 0.70 + 0.025 TRIM. The ``trim`` bench picks at 27 C and 1.8 V with the
       corner's process and passives from the mean of codes 1 to 7, and judges every code at the
       corner's own temperature and supply. The datasheet gives it as the production trim.
     - Rows ``trimmed_corner_error`` (at most 5%) and ``trimmed_peaking``. The crossings note has the
       same bench at every crossing.
   * - 36
     - The follower cannot track in-band signal.
     - serious
     - The step-free change is promised at DC only. The datasheet gives the step with a 10 kHz,
       100 mVpp input and CLK at 1 MHz.
     - Bench ``settle_step_signal`` of ``make datasheet``. At tt the 0 to 7 change moved VOUT by
       -20.5 mV against 7/8 of the held groups' lag, -20.5 mV (commit 0959384).
   * - 37
     - A fourth corner in the main configuration, and revision 3 as planned, would take CI to 33 to
       55 minutes.
     - serious
     - Crossings in their own configuration with the AC benches only, one whole-IP transient per
       corner and input level, the 1 ms ramp at slow only.
     - CI's time and peak memory in the README. 1106 s and 5.2 GiB for the three configurations at
       commit 942851d. With the trim bench and its fault the CI run of commit 3d403fa took 1685 s
       and 6.1 GiB, over the 25 minutes, which the pending list keeps (key ``ci_time``).
   * - 38
     - The C_L groups carry the OTA offset into a code step.
     - minor
     - Budgeted with the follower's offset at 4 mV sigma at tt.
     - Ten mismatch samples of settle_step at tt (datasheet). The 0 to 7 step reads 1.95 mV sigma at both input
       ends (commit 0959384).
   * - 39
     - A fast Z- path breaks the 8 mV plan of VOUT - VIN.
     - minor
     - No fast Z- path is built, so the case does not arise yet. The attempts of finding 27 read
       the Z- sigma at tt over 30 samples (8.09 nA for the cascoded transconductor, against 4.88 nA
       today), and the plan's 3 nA at 0.15 us is itself below the square-root law's estimate of
       about 10 nA.
     - Offset bench figure ``vout_vin_mv``; pending key ``zn_fault`` for the path's planted fault.
   * - 40
     - Trim switches couple VDD into the resistor strings.
     - minor
     - R's switches sit at its VIN end. R1's switches sit at its VOUT end, with their wells on
       VMID and 1 um nfets, after wells on VOUT coupled about 48 fF of VDD into VOUT and took
       psr_100k under 40 dB at slow_fast_passives.
     - Rows ``psr_100k``, ``psr_100k_input_ends``, the crossings configuration, ``trim_switch_spread``
       and ``trim_leakage``.
   * - 41
     - The follower's input device adds VDD coupling into VOUT.
     - minor
     - The input pair's drains are cascoded, so the mirror node that follows VDD stays off the drain
       of the device on VOUT.
     - Rows ``psr_100k`` and ``psr_10m`` at every corner. psr_100k is 47.7 dB at fast in the CI run,
       47.7 dB in ``make datasheet`` at commit 0959384 against 40.8 dB with the follower before the
       conveyor's drain pieces.
