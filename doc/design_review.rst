Design review
=============

This table holds the result of the review of the plan for the quasi-circulator and its primitives, made before any design work started. The later rows come from a second review of the plan (S1 to S3), a review of the revised balance (T1 to T4) and a review of the block layout (U1 to U5), all made by reading, hand calculation and short simulations of single devices. Rows W1 to W4 come from a review of the signal path at 2.7 GHz, made with probes of the kit's models on a netlist of the first sizing. Rows X1 to X5 come from a review of the schematic on its way to layout, made with lumped elements added to copies of the block's netlist. Each row gives a fault that was shown with a concrete case, its severity, the change made to the plan, and the test or run that covers it. Where that test or run is not built yet, the row names the key that keeps it open on the pending list, and you can read its state in the list that CI prints.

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
     - The primitive the fix needs is built. ``cmim_array`` draws two equal groups of cap_cmim units in one common-centroid array (A B B A over B A A B, 20 um units, a ring of dummies), and its top-plate and bottom-plate tracks run in alternate channels so that no plate wire of one group crosses the other's. In ``signoff run signoff/primitives.toml`` the row cmim_ratio compares the two groups, extracted wiring included, and reads 0 % at every corner. The groups extract as 2419.4 fF each, of which 6.6 fF is wiring. Over 30 mismatch samples at tt (``signoff sim signoff/primitives.toml cmim --corner tt --samples 30``) the worst group is 0.048 % from its share. The wiring adds the same capacitance to each group, not capacitance in proportion to its units, so an array of unequal groups carries a small bias. The groups also couple unequally to VSS (A1 29.2 fF, B1 27.6 fF), because the trunks beside the array are ordered. Neither touches the block's equal Cb2 and Cbd. The balance error printed by the sp bench at every corner, and the schematic-level balance study, are not built yet, so the row stays open under ``qcirc:spec:iso31`` and ``unbuilt:sizing:qcirc``.
   * - R2, the isolation budget leaves out gains, phase and follower resistance
     - The residual at port 3 is S21 x S32 x e, not e alone. With both gains at +1.5 dB the 22 dB row needs e below 0.056, and the first bound of 0.08 gives only 21.9 dB even at 0 dB gains. Phase had no budget line, although 4.5 degrees alone uses the whole 22 dB. The npn13G2 emitter resistance (7.13 x 4 / Nx ohm) and the rppd spread leave e of 0.066 to 0.087 (21.2 to 23.6 dB) from the passives and followers alone at res_low_hbt_slow, fast_cold and slow_hot.
     - high
     - The budget is split into passives, followers, balun, transconductors and layout, and is written for eps = e / (1 + S22), so iso31 = -20 log10 \|eps\| - S21 - S32. The passives and followers are allowed eps of 0.066 (S1, T1). The schematic-level balance study before layout is accepted only when iso31, with every allowance and the S21, S32 and S22 of each corner, is at least 22 dB at every corner.
     - The sizing script's nodal model of the whole block predicts e, eps = e / (1 + S22) and the budget iso31 with the S21, S32 and S22 of each corner, worst over the band at every corner (``doc/qcirc_sizing_tables.md``): eps of 0.078 at worst (res_high_hbt_fast) and a least budget iso31 of 21.0 dB there. ``tests/test_qcirc_schematic.py`` holds the model's S21, S32 and complex eps against the schematic at tt and slow_hot (within 0.015 dB, 0.11 dB and 0.0008). ``make qcirc-signal-path`` measures e, S21, S32 and iso31 on the schematic at all 8 corners (``doc/qcirc_signal_path.md``), and ``signoff run signoff/qcirc.toml`` meets iso31 on the schematic (22.8 dB at worst). The balance study's Monte Carlo and tuning are issue work still open.
   * - R3, follower sinks run out of headroom at slow_cold
     - S21 of -3 dB into a back-matched port 2 needs a balun collector load of at least 74.5 ohm, which drops 0.30 V at 4 mA. At 1.425 V and -40 C (VBE 0.94 V) a DC-coupled follower emitter then rests at 0.19 V, where an sg13_hv sink carries 70 to 90 % of its current. At the trough of a -10 dBm input (0.04 to 0.12 V) it carries only 2.4 to 4.3 mA of 6 mA. At slow_hot no collector load reaches -3 dB with the follower DC-coupled, and slow_cold was not a CI corner.
     - high
     - Each follower base is AC-coupled from its balun collector and biased near VDD, alike on both sides, and the CB stage runs near 3 mA. Every sink keeps at least 0.4 V plus the signal peak. The sizing script computes every stack node at all six corners and the crossing and stops when a rule breaks. slow_cold is a corner of the locked specification.
     - The sizing script keeps each follower base AC-coupled and fed from VDD through rbf, and its sink_headroom and follower_headroom rules judge every sink at every corner and at the crossing, with the signal peak at -10 dBm and the rail drops. ``tests/test_sizing.py`` holds a case just past and just inside each rule. The committed targets pass, worst at the CE emitter at slow_cold with 9.4 mV to spare. The dc and p1db benches at slow_cold need the block (``qcirc:spec:idd``, ``qcirc:spec:p1db``).
   * - R4, a stacked HBT cascode cannot be biased from 1.5 V
     - With the input emitter on a sink at 0.2 V and no base-collector junction forward-biased beyond 0.3 V, the cascode base must sit at 2 VBE - 0.1 V. That is 1.65 V at tt and 1.53 to 1.78 V over the corners, above VDD at every corner. A grounded input emitter still needs 1.58 V at res_low_hbt_slow.
     - high
     - Each transconductor has a degenerated npn13G2 input folded into an sg13_hv_pmos common-gate cascode, whose gate is driven by the feedforward path.
     - The sizing script's stack of each transconductor: a degenerated npn13G2 on a sink, folded into an sg13_hv_pmos cascode whose gate is biased by a pmos replica between rgu and rgl. Every corner has an operating point, the fold sits at 1.19 to 1.33 V, and the forward_bias rule holds the input's base-collector junction within 0.3 V. The dc bench at slow_cold and the iso23, s32_min and s32_max rows need the block (``qcirc:spec:iso23``, ``qcirc:spec:s32_min``, ``qcirc:spec:s32_max``).
   * - R5, primitive rows are refused because their benches ignore the corner supply
     - The corners use three supplies (1.425, 1.5 and 1.575 V), and signoff then accepts a bench that never uses ``{vdd}`` only when its row gives a reason. The pair bench holds VCE at 1.0 V and the rsil, cmim and route cells have no supply, so every binding primitive row was refused with "the deck of bench route never uses {vdd}". The rows are locked, so the project cannot add the reason.
     - high
     - Every primitive row of the locked specification now carries a reason.
     - The pair bench is built, and pair_ic_match and pair_ft were run with ``signoff sim signoff/primitives.toml pair --corner tt`` on the netlist extracted by Magic (ft_ghz of 277.5 and ic_mismatch_pct of about 1e-12 at tt). In ``.ci/run`` on a clean clone, ``signoff run signoff/primitives.toml`` judged both at all six corners of the primitives specification and passed them (worst fT 211.7 GHz at slow_hot). The mirror_error row now runs the same way (R9). The rsil_ratio and cmim_ratio rows run the same way on ``rsil_array`` and ``cmim_array`` and pass at all six corners. The shielded route and its bench are built, but signoff cannot extract ``rf_route``, whose ports IN and OUT are one wire, so the route rows stay open with reasons that start with 'tool:' (``primitives:spec:route_loss``, ``primitives:spec:route_isolation``), and ``tests/test_route.py`` runs the bench on Magic's capacitance with the hand resistance in their place.
   * - R6, the HBT mismatch model breaks VBE-set currents
     - The mismatch model of the kit gives each npn13G2 instance an independent emitter-area error of 10 % (one sigma), whatever its Nx. Two Nx = 4 devices at the same VBE gave current ratios of 0.91 to 1.23 over ten seeds, enough to sink the 18 dB Monte Carlo row.
     - medium
     - Every gain-setting current is forced by an sg13_hv source or set by emitter degeneration. Matched devices are built from several instances, with no m= on a subcircuit.
     - The pair_ic_match_mc stretch row, which prints the spread of the model in the CI run of ``signoff run signoff/primitives.toml`` and gates nothing, and the iso31_mc row, which the schematic fails at fast_cold and res_low_hbt_slow (``qcirc:spec:iso31_mc``, ``qcirc:spec:iso31_mc/schematic``).
   * - R7, the own-variant extraction refusal is no fault catch
     - With the dummy load opened, signoff refuses the own extraction as an error (CannotRun) and the spec rows also end in error. Only a change from pass to fail counts as a catch, so an own-variant entry with ``fails = "pex"`` would fail the faults check itself.
     - medium
     - In the own variant the dummy-load fault lists LVS only. The Magic variant lists LVS and iso31, because Magic writes its netlist even where LVS fails.
     - The ``[[fault]]`` entries of both variants. They are not written yet (``unbuilt:fault:dummy_load_open``).
   * - R8, one Verilog-A model is judged against two extractions
     - A model fitted to the own extraction was compared in both variants against the 0.02 limit. A difference of 12 fF at a 100 ohm balun collector already moves S21 by 0.02, and signoff accepts an own extraction with half the capacitance that Magic finds. A numerically fitted file must also rebuild to the same text for ``[[rebuilt]]``.
     - medium
     - Each variant fits its own model from its own netlist, and ``$pex`` chooses the compiled model. The hand-over Verilog-A view is the one of the own variant, written with rounded coefficients and checked by ``[[rebuilt]]`` in the own variant only.
     - The model_tracking row in both variants and the rebuilt check. Neither is built yet (``qcirc:spec:model_tracking``, ``unbuilt:view:verilog_a``).
   * - R9, the mirror row is measured where the block never operates
     - The mirror row held the output at 0.75 V. An sg13_hv_nmos set to 6 mA loses 7 to 31 % of its current at 0.2 V and still 7 to 10 % at 0.4 V with L = 0.45 um, so the row could pass while every current in the budget is wrong.
     - medium
     - The locked mirror row is measured at 0.4, 0.8 and 1.2 V, the range of the sinks in the block, with a limit of 5 %. The sizing script takes each sink current at its own drain voltage.
     - The mirror bench holds the output of the extracted hv_mirror (1:4, units of 40 um / 3 um) at 0.4, 0.8 and 1.2 V with a 100 uA reference. In ``signoff run signoff/primitives.toml`` the mirror_error row passed at all six corners and all three voltages, worst 2.86 % at slow_hot and 0.4 V. The sizing script takes each sink's and pmos source's current at its own drain voltage and corner from the single-device table (``bitrfcells/blocks/qcirc/devices.toml``), and sets each unit count on that current at tt.
   * - R10, the collector-emitter row at 1.6 V cannot fail
     - VDD is at most 1.575 V and the block has no inductors, so no DC collector-emitter voltage can reach 1.6 V and the row judged nothing.
     - medium
     - The binding row is set at 1.4 V, the minimum BVceo of npn13G2 (SG13G2 Process Specification, section 3.1).
     - The sizing script's collector_emitter rule at every corner and the crossing: the largest collector-emitter voltage is 0.945 V, at the port 3 follower at res_low_hbt_slow. ``tests/test_sizing.py`` has a case just past and just inside 1.4 V. The dc bench at fast_cold needs the block (``qcirc:spec:vce_max``).
   * - S1, the isolation formula leaves out the port 2 match
     - Driven from port 2, node 2 carries 1 + S22 times the incident wave, a factor that the port 1 path does not have, so S31 = S21 x S32 x e / (1 + S22). With the follower and Rs2 at 32 ohm (S22 = -0.22) the isolation is 2.2 dB below the first formula, and 3.3 dB below it at 26 ohm. At the full allowance of 0.07 a predicted 23.1 dB becomes 20.9 or 19.8 dB, which would show only after the study was closed.
     - high
     - The formula, the sizing script and the sp bench carry the term 20 log10 \|1 + S22\|, and the budget is written for eps = e / (1 + S22). With a fixed sense ratio eps = dRs / (2 Rs) whatever the size of Rs, so the rppd spread sets a floor (T1). The balance study is accepted only when iso31 with every allowance and the S21, S32 and S22 of each corner is at least 22 dB at every corner.
     - The iso31 of the sizing script carries the 1 + S22 term, and ``tests/test_qcirc_schematic.py`` compares the model's eps with the schematic's e / (1 + S22) at tt and slow_hot within 0.005 (0.0008 at worst, where abs(1 + S22) is about 0.8). The iso31 row on the block needs the layout (``qcirc:spec:iso31``); on the schematic it is met.
   * - S2, the balance relies on rsil and rppd moving together
     - The corner files of the kit move rsil, rppd and rhigh together, but its statistical model varies each one alone (4.67 %, 3.3 % and 8.33 % one sigma). A divider of mixed rsil and rppd trimmed at tt gives e of 0.045 at slow_cold, but 0.064 with rsil at +14 % and rppd at -10 % at 85 C. With the other allowances that is 0.084 (21.5 dB), while every earlier locked corner passes.
     - high
     - The locked specification holds two more corners, res_crossed_hot (rsil wcs, rppd and rhigh bcs, 85 C) and res_crossed_cold (rsil bcs, rppd and rhigh wcs, -40 C), set through the corner params over the res section of the kit. The second review's probe with signoff sim found rppd at its low value while rsil stayed at wcs. The project has not run that probe again. The balance study and every row are judged at both.
     - The sizing script judges every rule and predicts iso31 at both crossed corners. Its device table holds the rppd unit at 46.4 ohm at res_crossed_hot while rsil is at 33.3 ohm, its wcs value, as the corner's params ask. The predicted iso31 is 33.2 dB at res_crossed_hot and 31.0 dB at res_crossed_cold. The rows on the block are not run there yet (``qcirc:spec:iso31``).
   * - S3, the S-parameter check case holds only zeros and ones
     - The S-matrix of the ideal three-port is a permutation matrix, so a reduction that squares \|S\| before taking 20 log10, or that reads S23 for both iso12 and iso23, still passes on it. On the block a true port 2 return loss of 5 dB would then print as 10 dB and meet rl22.
     - medium
     - A second known three-port of resistors and controlled sources is checked beside the ideal one. Its nine S-parameters differ in magnitude and lie well away from 0 and 1, and each figure must match the numpy value to 0.05 dB.
     - ``tests/test_block_benches.py`` runs the sp bench deck on both stand-ins in ``tests/cases/``. On the ideal three-port ngspice's nine S-parameters equal numpy's within 1e-9. On the known three-port (mean magnitudes from 0.05 to 0.81, no two within 0.02) every one of the 11 printed figures matches the nodal analysis of ``tests/nodal.py`` to 0.05 dB, and so do e_max and eps_max of the balance bench. The block itself is not built yet, so the rows stay open under ``qcirc:spec:*``.
   * - T1, the balance floor is about 0.06, not 0.05
     - At fast_cold rppd is at its low corner and cold (Rs2 of 36.46 ohm against 40.45 ohm at tt, -9.9 %), the HBT emitter resistance moves on its own (3.57 to 2.89 ohm), and a low Rs makes dRs / (2 Rs) larger. A fixed ratio then gives eps of 0.056 to 0.062, which is 21.7 to 22.4 dB at 0 dB gains with the 0.020 of the other stages.
     - high
     - The floor is budgeted corner by corner, and the emitter resistance is counted as a term that does not track rppd. The sizing script aims S21 + S32 at -1.5 dB or lower at res_low_hbt_slow and fast_cold, where the floor peaks.
     - The sizing script predicts the floor at every corner: eps 0.078 at res_high_hbt_fast and 0.077 at slow_hot. The targets put S21 at -1.0 dB and S32 at 0.0 dB at tt, which gives S21 + S32 of -0.85 dB at res_high_hbt_fast, above the plan's aim of -1.5 dB, and a budget iso31 of 21.0 dB there. On the schematic iso31 is 22.8 dB at that corner (``doc/qcirc_signal_path.md``). The measured rows on the layout need the block (``qcirc:spec:iso31``). The balance study (``doc/qcirc_balance_study.md``) trims rup on the worst predicted leak over all corners, so the floor is shared by res_high_hbt_fast, fast_cold and res_low_hbt_slow. On the schematic with the plate estimate iso31 is 23.73 dB at worst (fast_cold), and ``signoff run signoff/qcirc.toml`` gives 23.63 dB at res_high_hbt_fast as drawn.
   * - T2, a divider of resistors cannot copy the phase of node 2
     - Cb2 makes the ratio at node 2 complex (20 pF is -j5.3 ohm at 1.5 GHz). The best real trim of a resistor divider leaves eps of 0.048 at tt and 0.081 at res_low_hbt_slow and fast_cold, about 20 dB with the other stages. Most of the 0.042 of the first look came from this term.
     - high
     - The lower leg of the dummy-side divider holds a MIM from the Cb2 array (C = Cb2 x 50 / R_lower), or the sense is taken after the replica Cbd.
     - The sizing script puts clo, one unit of the cb2 array's cap_cmim unit, under rlo = 50 ohm x cb2 / clo (8 units over 1, 404.7 ohm at tt), and trims rup for balance at tt. The predicted phase error between node 2 and the tap stays within 0.63 degrees at every corner (``doc/qcirc_sizing_tables.md``), and ``tests/test_qcirc_schematic.py`` checks the complex eps against the schematic at tt and slow_hot. The sp bench on the layout is not built yet (``qcirc:spec:iso31``). With the lower leg ordered tap, clo, rlo (X1), the signal path at every corner with the plate estimate gives phase errors within 0.8 degrees (``doc/qcirc_balance_study.md``).
   * - T3, the low-impedance sense still lets the rsil spread in
     - At res_low_hbt_slow the rsil load is 34.6 ohm and the follower output resistance 8.9 ohm, so the dummy emitter falls 3.4 % while node 2 rises 3.8 %. With the divider of T2 eps is 0.066, or 21.3 dB at 0 dB gains with the other stages. Followers doubled to 12 mA and Nx = 16 reach only 0.059 and raise Idd to 43 mA.
     - high
     - The passives and followers are budgeted at 0.066, and the shortfall is taken out of the gain at that corner. The output resistance of the followers is lowered by local feedback, not by more current.
     - The sizing script predicts eps of 0.063 at res_low_hbt_slow (iso31 23.7 dB with the other stages' 0.020) and the supply current at every corner, at most 31.5 mA. The followers run at 6 mA from 2 x Nx = 4 each, and their output resistance is not yet lowered by local feedback. The rows on the block stay open (``qcirc:spec:iso31``, ``qcirc:spec:idd``). In the balance study res_low_hbt_slow gives abs(eps) of 0.065 and iso31 of 24.73 dB with the plate estimate, and idd is 32.5 mA at worst (``signoff run signoff/qcirc.toml``). The followers' output resistance is still not lowered by local feedback.
   * - T4, a port 2 source resistance near 50 ohm breaks the follower headroom
     - At slow_cold an Nx = 8 follower at 6 mA with its base at 1.425 V rests at 0.500 V (hbt wcs). With Rs2 near 42 ohm the emitter peak is 1.84 times the port 2 peak, 0.13 to 0.18 V at -10 dBm for S21 of -3 to 0 dB, and a sink that needs 0.4 V plus the peak is short by 0.03 to 0.08 V.
     - medium
     - Rs is kept near 32 to 35 ohm, because rl22 of 10 dB at fast_cold needs at least 29 ohm at tt. The follower sinks are drawn for low compliance and carry at least 95 % of their current at 0.3 V at slow_cold.
     - The sizing script sets rs2 at 25.3 ohm (two rppd units in parallel), so the port 2 source resistance is about 35 ohm at tt with the follower, and S22 is predicted at -11.8 dB at worst (fast_cold). Its follower_headroom and follower_compliance rules pass at slow_cold with 28 mV and 96.3 % at 0.3 V, and ``tests/test_sizing.py`` has a case just past and just inside each. The p1db bench at slow_cold and the rl22 row need the block (``qcirc:spec:p1db``, ``qcirc:spec:rl22``). The balance study keeps rs2 and the follower rules unchanged, and the p1db bench in ``signoff run signoff/qcirc.toml`` gives -6.10 dBm at slow_cold on the schematic.
   * - U1, mirrored sense lines get equal capacitance but unequal phase
     - The dummy-side divider's tap sits at about 240 ohm and node 2 at about 20 ohm. 10 fF on each mirrored sense line lags 0.041 rad at the tap and 0.003 rad at node 2 at 2.7 GHz, so abs(e) is 0.037 and eps 0.047, nine times the layout allowance of 0.005 (iso31 19.4 dB at res_low_hbt_slow). The transconductor inputs' own capacitance does the same on the schematic.
     - not rated by the review
     - Both transconductor inputs see equal source impedances, through a build-out resistor in rppd between node 2 and G2's input, or through buffers alike. The sizing script predicts e with the inputs' capacitance on both sense nodes, and each mirrored pair of lines is budgeted from the extraction.
     - The sizing script sizes rbo (113.8 ohm at tt) from the source impedances of node 2 and of the tap, and predicts e between the tap and the far end of rbo with the transconductor inputs and every array's substrate capacitance. The large term that the model first missed was that capacitance; with it the trim balances the 33 units of rup against the 36 of rbo, and the schematic's e is 0.012 to 0.069 over the corners, within 0.0008 of the model at tt and slow_hot (``doc/qcirc_signal_path.md``). The mirrored lines after extraction need the layout (``unbuilt:extraction:own_rc``, ``qcirc:spec:iso31``). In the balance study the model with the plates tracks the schematic with the plate estimate within 0.0011 of eps at tt and slow_hot (``pytest -s tests/test_qcirc_schematic.py -k tracks``).
   * - U2, the pair primitive cannot hold the balun, nor its mis-size fault
     - ``hbt_pair`` draws a cross-quad with one common emitter and one emitter count. The CB emitter sits on port 1 and the CE emitter on its degeneration, and G1 and G2 have separate degenerations, so drawing either pair from the primitive shorts the emitters. With one Nx, a patch that mis-sizes one side reaches the schematic but not the layout, and the fault is not caught.
     - not rated by the review
     - A pair variant with separate emitters and a size for each half. The balun_missized patch edits the CE size in the sizing targets, so that schematic and layout move together.
     - The sizing targets hold the CE size (``ce_nx``) apart from the CB size (``cb_nx``), and the sizes files carry both. The pair variant and the fault are not built yet (``unbuilt:fault:balun_missized``).
   * - U3, no budget holds the supply and ground impedance
     - Rd returns through VSS along the block's edges, and with node d sensed between Rsd and Cbd eps rises by about 0.010 per ohm of return. The follower sinks keep only 20 to 70 mV at slow_cold, and 15 mA through a 150 um long, 10 um wide Metal5 feed drops 23 mV on VDD and as much on VSS, so p1db would fail at slow_cold only after extraction.
     - not rated by the review
     - VDD and VSS run as top-metal rails, Rd returns to a VSS pin beside P2, the block is extracted with wire resistance, and the sizing script's headroom rules hold a rail-drop term per stage.
     - The targets hold a drop on VDD and on VSS for each stage (10 mV, 5 mV for the bias tree), and every headroom rule of the sizing script counts them. ``tests/test_sizing.py`` breaks sink_headroom by raising the transconductors' VSS drop (the balun's sinks are now resistors, ``doc/qcirc_signal_path.md``). The rails and the extraction with wire resistance need the layout (``unbuilt:extraction:own_rc``, ``qcirc:spec:p1db``).
   * - U4, the balance figure voids the sp run under a layout fault
     - The sp bench printed e from node 2 and node d, but under a layout fault signoff can probe only nets labelled in the top cell. The block is built from primitive cells whose labels lie below the top cell, so the probe raises an ngspice error, the whole run is void and iso31 ends in error, which is no catch.
     - not rated by the review
     - e is printed by a bench of its own (balance), so the sp bench reads only the ports. Node 2 and node d are named in the top schematic and carry text-only labels in the top cell.
     - The sp bench (``benches/qcirc/sp.sp``) writes and reads the port S-parameters only, and the balance bench (``benches/qcirc/balance.sp``) probes ``v(xdut.node2)`` and ``v(xdut.noded)``, checked on the known three-port in ``tests/test_block_benches.py``. The top schematic names ``node2`` (the far end of rbo) and ``noded`` (the divider tap) as nets of its own, which ``tests/test_qcirc_schematic.py`` checks, and the balance bench runs on the schematic (0.220 at tt, ``doc/qcirc_schematic.md``). The labels in the top cell and the dummy_load_open fault that must fail iso31 are not built yet (``unbuilt:fault:dummy_load_open``).
   * - U5, an interleaved Cb2 and Cbd array uses up the area on dummies
     - With the project's cmim_array (20 um units, a ring of dummies), 40 pF needs 68 units on 114 sites, about 0.077 mm2, and Cb1 and Cb3 add at least 0.027 mm2, past the stretch row's 0.1 mm2 before a transistor is placed. A 1 % mismatch between Cb2 and Cbd moves e by only about 0.0005 at 1.5 GHz, and interleaving makes node 2 and node d cross inside the array.
     - not rated by the review
     - Cb2 and Cbd are two plain mirror-image arrays of large units, one on each side of the axis, without a dummy ring.
     - The sizing script builds cb2 and cbd from 8 units of 40 um each (19.25 pF at tt), about 0.031 mm2 for both at the array pitch without dummies. All its resistor and capacitor arrays together come to 0.108 mm2, so the core_area stretch row would be missed before a transistor is placed (``doc/qcirc_sizing_tables.md``). The arrays are not drawn yet (``qcirc:spec:*``, which fail while the block has no layout).
   * - W1, the sinks unbalance the balun, and the first fixes did not touch them
     - With a copy of cdeg in series with rin the error between the balun collectors stayed at 0.135 to 0.218 over the corners. Each 31-unit sg13_hv_nmos sink puts about 0.24 pF and 2.2 mS on its emitter, which bypasses rdeg on the CE side and shunts the CB input, about 0.6 of error a pF at 2.7 GHz.
     - not rated by the review
     - The sinks join the equal-network rule, and the balun's share of e is measured on the schematic with its real sinks at every corner.
     - The balun's sinks are rppd resistors (rsink) and rbb copies them at each base, so both stages see the same networks at both terminals (``doc/qcirc_signal_path.md``). ``make qcirc-signal-path`` measures e_b = 1 + v(cb_collector) / v(ce_collector) at all 8 corners: 0.0022 to 0.0034, against the allowance of 0.010. ``tests/test_signal_path.py`` checks the measurement against hand values on a stand-in.
   * - W2, the CE base network leads by 2 to 2.8 degrees
     - At 1.5 GHz the CE base led the balun input by 2.02 to 2.81 degrees over four corners (cin 2.4 pF against rbb and the base's input impedance), an error of 0.035 to 0.049. rbb could not absorb it, because the CE sink had 9.4 mV of headroom at slow_cold.
     - not rated by the review
     - cin and rbb join the equal-network rule.
     - cin (4 units, 9.6 pF) and rbase (33.7 ohm) feed the CE base, and their copies cbase and rreturn return the CB base, with rbb on both bases. The measured balun share is the one in W1. The CE sink's headroom rule no longer applies, because the sink is a resistor.
   * - W3, only a fold that is no longer a current source reaches 11 GHz
     - The forward-bias rule leaves the fold source at most 0.30 V. A thick-oxide fold put the pole at 1.48 to 1.75 GHz, and a thin-oxide fold carried only 0.77 of its current at 0.25 V, so its conductance took 32 to 39 % of the signal current and the cascode current moved 10 % for 20 mV of fold voltage.
     - not rated by the review
     - No pole target. The share of the signal current that reaches the combiner must leave S32 within its row with 0.5 dB of margin at every corner, and the cascode current is forced or its spread enters the DC rules at every corner.
     - The fold stays a thick-oxide source, and its current at its own source-drain voltage enters the sizing's stack at every corner, with the rules cascode_current (at least 0.5 mA, 0.28 mA of margin at slow_cold) and cascode_saturation (0.080 V of margin). The cascode is sg13_lv_pmos with its gate fed forward from the emitter. ``make qcirc-signal-path`` gives G2's current share at -2.37 to -1.47 dB at slow_hot, its worst corner, and S32 of -2.32 to +1.17 dB over the 8 corners, 0.68 dB inside the row at worst. ``signoff run signoff/qcirc.toml`` holds s32_min and s32_max on the schematic at every corner. The fold is not a forced current source, which the guide states.
   * - W4, predicted and measured iso31 cannot agree within 1 dB
     - The sizing adds an allowance of 0.020 for the balun, transconductors and layout to eps, while the bench measures the residual itself, so two correct figures can differ by 9 dB at a well-balanced corner.
     - not rated by the review
     - The model is compared with the benches in the terms each computes: S21 and S32 within 1 dB and the complex eps within 0.005. iso31 is not compared.
     - ``tests/test_qcirc_schematic.py`` compares the model with the schematic at tt and slow_hot at 1.5, 2.1 and 2.7 GHz, with no listed miss: S21 within 0.015 dB, S32 within 0.11 dB and eps within 0.0008. The model carries every element of the schematic with the kit's admittances over the band: the fold node with the fold source's admittance, the cascode gate network, both balun input networks, the sinks and every array's substrate capacitance (``doc/qcirc_sizing.md``). Two causes of the earlier gap lay in the schematic itself: each MOS is now drawn as its units in the kit device's multiplier, because one device of all the units' fingers had several times the drain admittance of its units at GHz, and the model's S32 target offset is gone (``s32_db = 0.0``).
   * - X1, the Cb2 bottom plate on P2 has no copy at the sense tap
     - A 40 um unit's bottom plate is about 16.7 fF, so cb2 puts 133 fF on P2, which node 2 sees while the tap hardly sees cbd's. With both plates added iso31 at res_high_hbt_fast fell from 22.81 to 21.69 dB.
     - not rated by the review
     - Every plate is carried in the sizing model and in an estimate that the study's runs add to the schematic, and the lower leg is ordered tap, clo, rlo, VSS, so that clo's plate copies cb2's scaled by the divider.
     - ``make qcirc-sizes`` writes ``build/qcirc/plates``, and ``signal_path --plates build/qcirc/plates`` gives iso31 of 23.73 dB at worst over the 8 corners with the estimate (``doc/qcirc_balance_study.md``). The block's extraction is not built yet (``qcirc:spec:iso31``).
   * - X2, resistor heads can be counted twice or not at all
     - Counted twice, iso31 at res_high_hbt_fast was 21.59 dB. Left out once, iso31 at fast_cold fell from 28.12 to 25.45 dB.
     - not rated by the review
     - Each extraction states where the heads are counted, and the own extraction writes postsim = 1 and extracts them.
     - Not built yet: the series-parallel grid and its extraction (``unbuilt:extraction:own_rc``).
   * - X3, Magic's per-finger devices break the MOS unit form, and LVS cannot see it
     - The fold and cascode written as single fingers with each unit's areas split gave S32 of -2.55 dB at slow_hot, 0.45 dB inside the row.
     - not rated by the review
     - The fold and cascode are sized so that S32 keeps 0.5 dB of margin in both forms, and each extraction's devices are compared with the schematic's.
     - ``signal_path --per-finger`` gives S32 of -1.94 dB at slow_hot, and -2.34 dB with the plate estimate as well, 0.66 dB inside the row (``doc/qcirc_balance_study.md``). The grouping check and the strips are not built yet (``unbuilt:extraction:own_rc``).
   * - X4, the balun's collector lines are not mirror pairs
     - 10 fF on cb_collector took the balun's share of e from 0.0034 to 0.0194 and iso31 at res_high_hbt_fast to 22.20 dB.
     - not rated by the review
     - CB and CE are single devices placed as mirror images, and each collector line is routed as a mirror pair.
     - The block layout is not built yet (``qcirc:spec:iso31``).
   * - X5, the sense nodes cannot be mirrored and take about 2 fF for the whole allowance
     - 5 fF on node2 took iso31 at res_high_hbt_fast to 22.48 dB.
     - not rated by the review
     - rup is trimmed on the extraction of the drawn sense stage, and node2 carries a dummy stub equal to the tap's link to rlo.
     - The sense stage's layout is not built yet (``qcirc:spec:iso31``). The balance study leaves 1.52 dB of iso31 at res_high_hbt_fast and 0.73 dB at fast_cold with the plate estimate for it.
