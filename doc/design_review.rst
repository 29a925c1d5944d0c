Design review
=============

The plan went through two reviews before design work, each working concrete cases by hand against
the requirements. One more case came out of simulation when the first circuits were joined. Each case
is kept below with its severity, the fix, and the test or run that covers it. Rows are those of
``signoff/olpf.toml``, and own tests are named as ``make test`` prints them.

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
       corner, 118.5 mV). At ss with low passives it read 92.9 mV, and 110.9 mV once the n
       level-shift chain was widened (crossings note).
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
     - Rows ``psr_100k`` and ``vmid_rejection`` at every corner, on the schematic core until the core
       is drawn (see second review, case 1).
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
     - Row ``offset_sigma`` at tt, 1.59 mV on the extracted core (1.94 mV on the schematic). 30-sample runs at slow and fast outside CI,
       1.72 mV and 2.14 mV on the schematic (datasheet).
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
     - Response at every crossing (crossings note), peaking at most 0.072 dB and tuning ratio at least 7.99 on the schematic.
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
     - The weak-inversion OTA load keeps the input cascode out of triode when cold (44.4 and 45.9 dB there on the schematic). On the extracted core, rail shields keep the supply-side tracks off the substrate and off VC (finding 24).
     - psr at those crossings (crossings note), and row ``psr_100k`` on the extracted core, 40.20 dB at fast.
   * - 21
     - CI peaked at 17.8 GB of RAM on 8 cores, because each eight-IP AC run held about 2.2 GB.
     - serious
     - The AC benches step one IP through the codes with ``alterparam`` (0.29 GB a run).
     - CI's measured peak, 3.8 GB in 834 s on 8 cores, in the README.
   * - 22
     - VOUT - VIN read 21 mV sigma from the OTA output mirrors.
     - minor
     - OTA output mirrors sized for matching once their delay is cancelled.
     - Offset bench figure ``vout_vin_mv``, 6.92 mV on the schematic and 9.13 mV on the extracted core at tt, over the 8 mV plan (datasheet).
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
       to VDD hold it on the supply against the 135 fF that it keeps to VSS.
     - Row ``psr_100k`` on the extracted core, 40.20 dB at fast (39.78 dB before the pbias decaps,
       see the design failures note). A trial that moved the VDD tracks next to N1, VC and VOUT moved
       the row, which shows that the whole-IP benches simulate the extraction.
   * - 25
     - Magic extracts metal4 over metal3 under every MIM top plate, about 0.58 pF a unit (4.6%), which
       looks like double counting of the MIM's own area.
     - minor
     - None. The extraction is taken as it stands, and the fixed-unit trim and R_z come from it.
     - Row ``cl_fixed_unit`` of the core configuration, and ``tuning_ratio`` on the extracted core.
