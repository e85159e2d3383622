Design review
=============

This table holds the result of the review of the plan for the quasi-circulator and its primitives, made before any design work started. Each row gives a fault that was shown with a concrete case, its severity, the change made to the plan, and the test or run that covers it. Where that test or run is not built yet, the row names the key that keeps it open on the pending list, and you can read its state in the list that CI prints.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1, the dummy replica has no DC block
     - Only port 2 had a cap_cmim DC block. A 10 pF block (10.6 ohm at 1.5 GHz) limits S31 isolation to 19.0 dB at tt through the quadrature error alone, and 20 pF gives 24.3 dB at tt but 20.0 dB at slow_hot. The dummy follower also passes DC through Rsd and Rd, so the two followers draw 17.9 mA instead of 12.0 mA and G1 is biased at 0.30 V while G2 sits at 0.57 V.
     - high
     - The dummy branch copies the port 2 branch exactly. Cbd is drawn in the same cap_cmim array as Cb2, and G1 and G2 sense matching nodes.
     - The balance error printed by the sp bench at every corner, and the schematic-level balance study. Neither is built yet, so the row stays open under ``qcirc:spec:iso31`` and ``unbuilt:sizing:qcirc``.
   * - R2, the isolation budget leaves out gains, phase and follower resistance
     - The residual at port 3 is S21 x S32 x e, not e alone. With both gains at +1.5 dB the 22 dB row needs e below 0.056, and the first bound of 0.08 gives only 21.9 dB even at 0 dB gains. Phase had no budget line, although 4.5 degrees alone uses the whole 22 dB. The npn13G2 emitter resistance (7.13 x 4 / Nx ohm) and the rppd spread leave e of 0.066 to 0.087 (21.2 to 23.6 dB) from the passives and followers alone at res_low_hbt_slow, fast_cold and slow_hot.
     - high
     - The budget is iso31 = -20 log10 \|e\| - S21 - S32, split into passives, followers, balun, transconductors and layout. The passives and followers must reach e of at most 0.05 at every corner in a schematic-level balance study before layout.
     - A test of the predicted e of the sizing script against an ngspice run of the divider and followers at one corner, and the e, S21 + S32 and iso31 printed by the sp bench. Neither is built yet (``unbuilt:sizing:qcirc``, ``qcirc:spec:iso31``).
   * - R3, follower sinks run out of headroom at slow_cold
     - S21 of -3 dB into a back-matched port 2 needs a balun collector load of at least 74.5 ohm, which drops 0.30 V at 4 mA. At 1.425 V and -40 C (VBE 0.94 V) a DC-coupled follower emitter then rests at 0.19 V, where an sg13_hv sink carries 70 to 90 % of its current. At the trough of a -10 dBm input (0.04 to 0.12 V) it carries only 2.4 to 4.3 mA of 6 mA. At slow_hot no collector load reaches -3 dB with the follower DC-coupled, and slow_cold was not a CI corner.
     - high
     - Each follower base is AC-coupled from its balun collector and biased near VDD, alike on both sides, and the CB stage runs near 3 mA. Every sink keeps at least 0.4 V plus the signal peak. The sizing script computes every stack node at all six corners and the crossing and stops when a rule breaks. slow_cold is a corner of the locked specification.
     - The tests of the sizing script (a case just past each headroom rule), and the dc and p1db benches at slow_cold. None of these is built yet (``unbuilt:sizing:qcirc``, ``qcirc:spec:idd``, ``qcirc:spec:p1db``).
   * - R4, a stacked HBT cascode cannot be biased from 1.5 V
     - With the input emitter on a sink at 0.2 V and no base-collector junction forward-biased beyond 0.3 V, the cascode base must sit at 2 VBE - 0.1 V. That is 1.65 V at tt and 1.53 to 1.78 V over the corners, above VDD at every corner. A grounded input emitter still needs 1.58 V at res_low_hbt_slow.
     - high
     - Each transconductor has a degenerated npn13G2 input folded into an sg13_hv_pmos common-gate cascode, whose gate is driven by the feedforward path.
     - The stack equations of the sizing script, the dc bench at slow_cold, and the iso23 and s32 rows. None of these is built yet (``unbuilt:sizing:qcirc``, ``qcirc:spec:iso23``, ``qcirc:spec:s32_min``, ``qcirc:spec:s32_max``).
   * - R5, primitive rows are refused because their benches ignore the corner supply
     - The corners use three supplies (1.425, 1.5 and 1.575 V), and signoff then accepts a bench that never uses ``{vdd}`` only when its row gives a reason. The pair bench holds VCE at 1.0 V and the rsil, cmim and route cells have no supply, so every binding primitive row was refused with "the deck of bench route never uses {vdd}". The rows are locked, so the project cannot add the reason.
     - high
     - Every primitive row of the locked specification now carries a reason.
     - The CI run of ``signoff run signoff/primitives.toml``, in which the pair rows (pair_ic_match, pair_ft) are judged. Its pass is claimed only once CI shows it. The other primitive rows stay open until their cells and benches are built (``primitives:spec:mirror_error``, ``primitives:spec:rsil_ratio``, ``primitives:spec:cmim_ratio``, ``primitives:spec:route_loss``, ``primitives:spec:route_isolation``).
   * - R6, the HBT mismatch model breaks VBE-set currents
     - The mismatch model of the kit gives each npn13G2 instance an independent emitter-area error of 10 % (one sigma), whatever its Nx. Two Nx = 4 devices at the same VBE gave current ratios of 0.91 to 1.23 over ten seeds, enough to sink the 18 dB Monte Carlo row.
     - medium
     - Every gain-setting current is forced by an sg13_hv source or set by emitter degeneration. Matched devices are built from several instances, with no m= on a subcircuit.
     - The pair_ic_match_mc stretch row, which prints the spread of the model in the CI run of ``signoff run signoff/primitives.toml`` and gates nothing, and the iso31_mc row, which is not built yet (``qcirc:spec:iso31_mc``).
   * - R7, the own-variant extraction refusal is no fault catch
     - With the dummy load opened, signoff refuses the own extraction as an error (CannotRun) and the spec rows also end in error. Only a change from pass to fail counts as a catch, so an own-variant entry with ``fails = "pex"`` would fail the faults check itself.
     - medium
     - In the own variant the dummy-load fault lists LVS only. The Magic variant lists LVS and iso31, because Magic writes its netlist even where LVS fails.
     - The ``[[fault]]`` entries of both variants. They are not written yet (``unbuilt:fault:dummy_load_open``, ``qcirc:faults``).
   * - R8, one Verilog-A model is judged against two extractions
     - A model fitted to the own extraction was compared in both variants against the 0.02 limit. A difference of 12 fF at a 100 ohm balun collector already moves S21 by 0.02, and signoff accepts an own extraction with half the capacitance that Magic finds. A numerically fitted file must also rebuild to the same text for ``[[rebuilt]]``.
     - medium
     - Each variant fits its own model from its own netlist, and ``$pex`` chooses the compiled model. The hand-over Verilog-A view is the one of the own variant, written with rounded coefficients and checked by ``[[rebuilt]]`` in the own variant only.
     - The model_tracking row in both variants and the rebuilt check. Neither is built yet (``qcirc:spec:model_tracking``, ``unbuilt:view:verilog_a``, ``qcirc:rebuilt``).
   * - R9, the mirror row is measured where the block never operates
     - The mirror row held the output at 0.75 V. An sg13_hv_nmos set to 6 mA loses 7 to 31 % of its current at 0.2 V and still 7 to 10 % at 0.4 V with L = 0.45 um, so the row could pass while every current in the budget is wrong.
     - medium
     - The locked mirror row is measured at 0.4, 0.8 and 1.2 V, the range of the sinks in the block, with a limit of 5 %. The sizing script takes each sink current at its own drain voltage.
     - The mirror bench and the tests of the sizing script. Neither is built yet (``primitives:spec:mirror_error``, ``unbuilt:cell:hv_mirror``, ``unbuilt:sizing:qcirc``).
   * - R10, the collector-emitter row at 1.6 V cannot fail
     - VDD is at most 1.575 V and the block has no inductors, so no DC collector-emitter voltage can reach 1.6 V and the row judged nothing.
     - medium
     - The binding row is set at 1.4 V, the minimum BVceo of npn13G2 (SG13G2 Process Specification, section 3.1).
     - The dc bench at fast_cold, where VDD is highest and VBE largest. It is not built yet (``qcirc:spec:vce_max``).
