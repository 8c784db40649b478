Design review
=============

Before any design work, the SPRIG architecture went through a design review.
The reviewers had only the requirements and the architecture, and their task was to break it.
They worked concrete cases through it step by step, recomputed its budgets, and reported only the faults that they could show with a failing case.
The cases were worked from the kit's files, the OpenROAD-flow-scripts platform scripts and small ngspice runs with stand-in sizes.
Their figures are therefore not figures of the project's cells.
The architecture was then fixed as each row of the table below says.

Every finding must be covered by a test or run in the project.
Today sp_tgmux2_1, sp_xnx2_1, sp_dca_1 and sp_dfrbp4_1 are drawn and placed in the routed block csla16_central. ``signoff run signoff/central.toml`` runs the drawn checks (drc, abutment, lvs, pex, lef, original and routed), the model checks (logic, liberty, arcs and rebuilt), the benches and the planted faults of sp_dfrbp4_1 on all four, and ``signoff run signoff/central-dca.toml`` runs the same checks on sp_dca_1 alone with its six planted faults.
Most covering tests depend on a later part of the work, and the last column names that part.
When you change the architecture, the change goes through the same review, and its findings are added in a table of their own below.
Faults found while the library is built and signed off go in the last table.
Where ``signoff`` itself misjudges a figure, a check of the project's own covers the row.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 14 27 8 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 Skew cannot be measured on Table 1
     - From cleared registers, vectors 1 to 3 of Table 1 of the dual carry adder paper leave every sum at 0000, and in vectors 4 to 6 no stage carry-in moves.
       A failed measurement voids the whole bench run at that corner.
     - high
     - The skew has its own sequence (the architecture, section Vectors and matched delays).
       A = FFFF and B = 0000 are held and only CI toggles, so every stage carry, sum and carry-out moves on both edges.
       Table 1 is kept for correctness and worst delay.
     - The skew bench, and a test that the sequence moves every sum and stage carry in a logic model (planned with the adder core benches; not built yet).
   * - R2 Carry buffer inside the skew
     - The carry passes through sp_tgmux2_2 and sp_cbuf_4, the sum through sp_tgmux2_1 alone.
       Stand-in runs gave +87 to +176 ps at the slow corner, and sg13g2_buf_4 alone takes 134 to 155 ps there at 1 fF.
     - high
     - The skew is taken at the multiplexer outputs (sp_tgmux2_2 against sp_tgmux2_1), where a stand-in gave 9 ps.
       The buffer delay is reported beside it.
       The specification's limits stay at ±50 ps binding and ±20 ps stretch.
     - The rows skew_latest and skew_earliest of the skew bench (planned with the adder core benches; not built yet).
   * - R3 OpenSTA halves the TG carry chain delay
     - The carry chain of the 5-bit stage (driver, four carry TGs and the sp_tgmux2_2 TG) took 995 ps in ngspice at the slow corner, but 486 ps as the sum of ramp-driven per-cell arcs, which is what NLDM gives.
       The per-cell arcs check cannot see this.
     - high
     - The block period and the delays of the comparison study are taken from ngspice on the extracted block, with OpenSTA beside them.
       A project check fails when OpenSTA's last-stage path differs from ngspice by more than 25%, and while the gap stands it is a listed miss with its ratio.
       The work on sp_dca_1 studies restoring stages in the chain.
     - The chain study of sp_dca_1 (bench chain_sp_dca_1 with benches/chain_sta.py), whose rows dca_chain_sta_rise and dca_chain_sta_fall hold ngspice over OpenSTA to 1.25 and are listed misses at 1.86 and 1.64.
       ``sprig vectors table1`` compares the ngspice delay of the rising carry of vector 2 in csla16_central with OpenSTA's arrival on the same path through the last stage, and fails where a ratio above 1.25 has no row in ``signoff/pending``; it reads 1.358 (2543.6 against 1873.6 ps at typ), which is row brief:check:sta_against_ngspice.
       The check of csla16's own last stage comes with csla16.
   * - R4 Characterisation and CI over budget
     - sp_dfrbp4_1 needs 1,227 to 4,107 transients for one corner at about 2 s each, which is 41 to 137 minutes against the 12 minutes first budgeted.
       The first per-cell figures added up to 156 core-minutes of characterisation, or 78 minutes on a 2-core machine.
     - high
     - Every bit of a flip-flop is simulated in each transient, and constraints are bisected to 2 ps on the kit's 4 by 4 grid.
       Budgets are in core-minutes, with 240 for all of ``make check`` and 30 for a 4-bit flip-flop at two corners.
       In CI the transistor run of the block is at the typical corner only, and the signoff benches use the adder core without registers.
       Measured times are printed by the scripts and given in each closing note.
     - The step times printed during ``make check``, ``make bench-char`` and the closing notes.
       ``sprig char`` prints the wall time and core-minutes of each cell and corner.
       The budgets of this row were set again by finding R17 below, to 100 core-minutes for all of ``make check`` and 8 for a 4-bit flip-flop.
   * - R5 Platform ignores ADDITIONAL_LIBS, tracks swapped
     - With ADDITIONAL_LIBS set, ``make print-LIB_FILES`` listed the kit's Liberty alone, and Yosys stopped with "unknown module 'sp_dca_1'".
       The shipped make_tracks.tcl puts Metal1 at 0.48 um and Metal2 at 0.42 um.
     - high
     - The sprig Liberty is passed as ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, with CORNERS = typ slow.
       A project MAKE_TRACKS sets 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (the architecture, section Block flow).
     - ``sprig block csla16_central`` fails unless the flow logs read the sprig Liberty at both corners and OpenSTA times a path through an sp_dca_1 carry at both corners; tests/test_block.py holds its cases and reads the block of the build.
   * - R6 Global placement deletes sp_cbuf_4
     - ORFS calls remove_buffers when GPL_TIMING_DRIVEN is 1 (the default), and a kit buffer in the same position was removed ("Removed 1 buffers").
       Without sp_cbuf_4 the block no longer uses every cell, and the carry is not restored between stages.
     - high
     - Every ``sp_`` instance gets set_dont_touch before global placement.
       With it, the same case reported "Removed 0 buffers".
     - ``sprig block csla16_central`` fails unless the final database holds as many of each sprig cell as the RTL, at least as many of each kit cell, and no unconnected supply pin; tests/test_block.py holds its cases.
       The dont_touch covers the datapath alone (finding W10).
   * - R7 Central run needs all ten cells
     - csla16 uses six non-central cells, and ``signoff`` takes the subcircuits of a bench or routed block from the configuration's cells or the kit.
       signoff/central.toml therefore could not pass before all ten cells existed.
     - medium
     - The generator also writes csla16_central from the central cells and kit cells (the architecture, section Stage and block).
       Its first bit of each stage is sp_dca_1 with CI1 low and CI2 high, the stage carry is sp_tgmux2_1 with sg13g2_buf_4, and every register is sp_dfrbp4_1.
       signoff/central.toml routes that block, and the adder benches belong to signoff/sprig.toml.
     - The routed check of signoff/central.toml, which passes on csla16_central: every central cell as now drawn, LVS of 2460 devices and DRC clean.
   * - R8 Pending rows open the gate
     - A run whose only failures are pending rows ends SIGNOFF OPEN with exit status 0.
       A rule that the full run starts only after the central run passes was therefore always met.
     - medium
     - A project test fails CI when signoff/sprig.toml lists a non-central cell while the last central run is not SIGNOFF PASS.
     - That test, with a case for each verdict (planned with the CI gate, before the first non-central cell enters signoff/sprig.toml; not built yet).
   * - R9 Flip-flop width limits below kit density
     - At the kit's 34 transistors in 29 sites, a 4-bit flip-flop with one shared clock stage (124 transistors) needs about 106 sites before its larger clock driver.
       The first limit was 104 sites.
     - medium
     - The specification's binding width is that of the kit flip-flops replaced (58, 116, 120 and 152 sites).
       The stretch row is 90% of it (52, 104, 108 and 136 sites).
     - The width rows of the specification: sp_dfrbp4_1 takes 109 sites, within its binding row of 116 and over its stretch row of 104.
       The other flip-flops are not drawn yet.
   * - R10 Scan chain loads Q unevenly
     - If the chain inside sp_sdfrbp4_1 is taken from Q, bits 0 to 2 carry one more SCD pin (2.7 fF at the slow corner) than bit 3.
       At 4.1 ps per fF this alone gives 11 ps of spread at the slow corner, against the specification's 5 ps.
     - medium
     - Every bit, bit 3 included, drives the chain from a separate inverter on its slave node, so every Q and Q_N pin carries the same load.
     - The clkq_sp_sdfrbp4_1 bench (planned with sp_sdfrbp4_1; not built yet).
   * - R11 Two kit flip-flops start NWell lower
     - sg13g2_dfrbp_2 and sg13g2_sdfrbp_1 start NWell at 1.65 um, not 1.74 um, and the default abutment neighbours do not include them.
     - low
     - ``library.abuts`` names them, with sg13g2_xor2_1 and sg13g2_mux2_1, beside the default neighbours (the architecture, section Template).
     - The abutment check of ``signoff``, whose configuration names these four cells in ``library.abuts`` through the locked limits file.
       It runs today on the two drawn cells.
   * - R12 Verilog delays on a clean build
     - ``sprig cell`` writes specify delays from the typical Liberty, which a clean build has not made yet.
       The model would then fail or carry the delays of the last commit.
     - low
     - ``sprig cell`` uses the freshly characterised Liberty when it exists and the committed one otherwise, and the model header says which.
       ``make views`` runs after characterisation.
     - The rebuilt check of ``signoff run signoff/central.toml`` on the committed verilog/sprig.v, and its liberty check that every specify delay comes from the Liberty.

Second review
-------------

A second review read the plan and the specification again, without simulation, and filed five cases.
Each case below held for the plan. Cases 1 to 4 concern parts that are not built yet, so each is a row of
``signoff/pending`` that states the rule the part must follow. Case 5 changed the CI budget, which the README
now gives.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 14 27 8 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1 Nothing proves that csla16 adds
     - Table 1 has A = B = 1 only at bits 0 and 11, which are first bits of their stages.
       An sp_dca_1 whose A pin is wired to the wrong bit passes all six vectors, and 0002 + 0002 then gives 0000.
     - high
     - The generated csla16 and csla16_central are proved equal to {CO, S} = A + B + CI in Yosys with the cells' functional models, and the ngspice run adds vectors with A = B = 1 at every sp_dca_1 bit.
     - ``sprig block`` proves the core of csla16_central equal to {CO, S} = A + B + CI in Yosys with the cells' Liberty functions before the flow runs, and tests/test_block.py shows that a copy with A and CI1 of bit 9 swapped fails the proof.
       The vectors with A = B = 1 at every sp_dca_1 bit are not added to the ngspice run yet (row brief:check:csla16_adds).
   * - S2 Table 1 misses the worst transitions
     - Every vector starts from 0, and no vector moves a carry through all five stages.
       Holding A = FFFF and CI = 0 while B goes from 0001 to 0000 does, so a period taken from Table 1 can be too short.
     - high
     - The clock period and the comparison delay come from ngspice transitions between non-zero states, with full-length carries in both directions and vectors that sensitise each block's worst STA path.
       Table 1 stays for correctness.
     - The vector set of ``sprig vectors`` (planned with the routed block; not built yet).
   * - S3 The skew sequence holds the sum-carry pairs still
     - With A = FFFF and B = 0000, every sp_dca_1 sees constant carries, so toggling CI switches only the select multiplexers and buffers.
       The skew inside the dual carry cell, on a chain of about 1.0 ns at the slow corner, is never limited.
     - high
     - The skew bench gets a second sequence for each stage: its carry-in held at 0, B of its first bit toggled while the other bits propagate, and both edges counted in skew_max_ps and skew_min_ps.
     - The skew bench (planned with the adder core benches; not built yet).
   * - S4 Sum outputs unloaded in the benches
     - In the adder core each sum multiplexer drives nothing, while in csla16 it drives a scan flip-flop D pin and a wire.
       With an assumed 8 kohm through the inverter and two series TGs, 7 fF of pin and wire delays the sum by about 39 ps at the slow corner.
     - medium
     - Each sum output in the skew and table1 benches carries the extracted sp_sdfrbp4_1 D input, and the sum, carry and select nets carry wire capacitance from the routed csla16.
     - The skew and table1 benches (planned with the adder core benches; not built yet).
   * - S5 CI budget too large for 2 cores
     - 240 core-minutes take at least 120 minutes on a 2-core machine, against the 60 minutes that CI may take.
       The item budgets alone (three 4-bit flip-flops at 30 and six combinational cells at 6) reach 126 core-minutes.
     - high
     - The CI budget is 100 core-minutes, split among installation and tests, characterisation, block flows, the block simulation and both ``signoff`` runs as the README's section CI budget gives.
       Each 4-bit flip-flop gets 10 core-minutes of characterisation at two corners, set again to 8 by finding R17 below.
     - The wall time and core-minutes that ``.ci/run`` prints at its end, ``make bench-char``, and the pending rows of the characterisation budgets until they are met.

Review of the sp_xnx2_1 change
------------------------------

A reviewer read the requirements, the plan, the change that makes X and XN of sp_xnx2_1 switch together, and
the schematics of that time, and ran short schematic simulations with sg13g2_buf_1 drivers.

.. list-table:: Findings of the review of the sp_xnx2_1 change
   :header-rows: 1
   :widths: 14 27 8 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13 Bench load lighter than the block's
     - A pass-transistor core gave 41 ps of skew at the slow corner with 5 fF on each output, 51 ps with the gates of one sp_dca_1, 54 ps with sp_dca_1 connected as in the block and 59 ps with 1.5 fF of wire added.
     - high
     - The bench drives one extracted sp_dca_1 as in the block (A pin on A, CI1 low, CI2 high) with 1.5 fF of wire on X and XN.
     - The bench xskew_sp_xnx2_1 and the row sp_xnx2_1_skew, met by the 14-transistor sp_xnx2_1 with 16.1 ps at typ and 40.8 ps at
       slow after extraction (the earlier circuit gave 100 and 163 ps).
   * - R14 First bit loads X and XN unequally
     - Taking the first bit's sums straight from X and XN hangs a multiplexer output, its route and a flip-flop D pin on one of them: 89 ps of skew at the slow corner, 127 ps with 6 fF of route.
     - high
     - sp_dca0_1 gives S1 = X and S2 = XN itself, restored inside the cell.
     - sp_dca0_1 and the skew bench of the adder core (not built yet, listed in ``signoff/pending``).
   * - R15 A core fed from the pins defeats ramp characterisation
     - At the slow corner A to X took 93 ps from an ideal ramp and 152 ps from sg13g2_buf_1, because the charge through pin A grew with the output load.
     - medium
     - The pins A and B of sp_xnx2_1 reach transistor gates only.
     - The schematic of sp_xnx2_1, whose pins reach the gates of its input inverters only; tests/test_xskew_crosscheck.py compares
       the bench's skew with the arcs (edge by edge as a listed miss in ``signoff/pending``).

Review of the carry chain, characterisation and CI change
---------------------------------------------------------

A reviewer read the requirements, the plan and the project as it then stood, together with the change that
adds a restoring inverter pair inside the longer stages, makes the carry chain rows a gate on the central run,
lets the characteriser depend on its sources alone and sets a CI budget for the finished library. The
budgets were recomputed from the measured runs.

.. list-table:: Findings of the review of the carry chain, characterisation and CI change
   :header-rows: 1
   :widths: 14 27 8 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16 The gating rows time a chain that the block never builds
     - The rows dca_chain_sta_rise and dca_chain_sta_fall read the plain chain of the chain study, 1.86 and 1.64 at the typical corner, and no restoring rule can move that chain.
       The study's chain with a restoring pair reads 1.263, still above the bound of 1.25.
       Most of the pair's gain came from OpenSTA timing the pair as slower (200.3 to 255.6 ps), not from ngspice timing the chain as faster (373.1 to 322.9 ps).
     - high
     - The rows read the longest carry chain of csla16_central as the generator builds it, from its tied first bit to the stage multiplexer and the buffer after it, and the plain chain is reported as a figure only (the architecture, section Block flow).
       The chain of csla16 gets the same rows in the configuration of the further cells.
       The bound stays at 1.25, so the cells must change to meet it, and the study of carry chains is a central-cell issue that comes before any further cell.
     - The chain bench of the central configuration, once it reads the generated chain (not built yet).
       Until then the rows read the plain chain and are listed misses.
   * - R17 A cold flip-flop characterisation cannot fit its share
     - Started cold, sp_dfrbp4_1 took 1939 s and 1968 s at the two corners, 65 core-minutes against a share of 8, and its delay tables alone took 10.8 to 14 core-minutes.
       The first shares of characterisation added up to 42 core-minutes, above the 40 that the plan gave it.
     - high
     - A constraint search may start from a bracket computed in the same run from the cell's own delay tables, which keeps the result deterministic.
       The shares add up to 100 core-minutes (the architecture, section CI).
       The characteriser's speed is work of its own, and its share counts as met only once ``make bench-char`` has measured it.
     - ``make bench-char``, whose last table the characterisation cost guide gives, and the 2-core CI run of each closing note.
       No search starts from a committed or earlier result: each bracket comes from the cell's clock-to-Q in the same run, and the rebuilt check of the central run compares a second characterisation with the committed Liberty.
       The shares are not met yet, and each miss is a row of ``signoff/pending`` with its measured figure.
   * - R18 The central cells are judged twice
     - The central sign-off run alone took 80.3 core-minutes, 945 s of its 1202 s of wall time in the planted faults, against the 40 that the plan gave both runs.
       A configuration of the further cells that listed all ten cells would run drc, lvs, logic, arcs, rebuilt and the benches of the central four again.
       A fault re-runs its whole check over every cell of its configuration: one sp_dca_1 fault that named only the logic of sp_dca_1 still simulated the logic of sp_dfrbp4_1, in 410 s and 13.5 core-minutes.
     - high
     - Every cell is judged once (the architecture, section CI).
       The configuration of the further cells holds the six further cells and csla16, each configuration has its own Liberty files, and each fault sits in the configuration of its cell.
       If ``signoff`` cannot check a routed block whose cells are judged in another configuration, a pending row whose reason starts with tool: says so, and the share is set again from measured runs.
     - signoff/central.toml holds the four central cells, csla16_central and the two faults of sp_dfrbp4_1, and signoff/central-dca.toml holds sp_dca_1 alone with its six faults, so no fault of sp_dca_1 simulates sp_dfrbp4_1.
       sp_dca_1 is therefore judged twice, because the routed check needs every cell of the block in its configuration (finding W8).
       ``make check`` prints each check's and fault's time after each run (``sprig signoff-times``), and the CI guide gives the tables of a measured run.
   * - R19 The gate reads a verdict before the run that writes it
     - ``make check`` runs the project's tests before the central sign-off run, so a gate written as a test finds no verdict on a clean clone, or that of an earlier run.
       A central run that ends SIGNOFF OPEN exits with status 0, so a gate that follows the exit status would let the run of the further cells start.
     - medium
     - The gate is a step of ``make check`` between the two sign-off runs, and it reads the report that the central run of the same build wrote.
       A missing or unreadable report fails the step, and its tests hold one case for each verdict (the architecture, section CI).
     - The gate step between the two sign-off runs and its tests (not built yet).
   * - R20 Clear arcs timed in another state than the check's
     - At the slow corner, with an input slew of 0.3294 ns and 1 fF, the clear slew of Q1 of sp_dfrbp4_1 is 43.9 ps with all four bits clearing and 41.6 ps in the state that the arcs check simulates (D0 = 1, D1 = 1, D2 = 0, D3 = 0).
       That is 5.6% and 2.3 ps apart, past 5% or 2 ps, so the central run could never pass.
     - medium
     - Each bit's RESET_B arcs are timed with fewer bits switching, in a state that agrees with the check's, and the datasheet gives the clear of all bits beside them (the architecture, section Characterisation).
     - The arcs check of the central run.
       Each bit's RESET_B arcs are timed with its half of the cell clearing (Q0 and Q1, or Q2 and Q3) and the other half already low, which is the arcs check's state for Q1, and the Liberty says so above each arc.
       The datasheet of sp_dfrbp4_1 gives the clear of every bit at once, which tests/test_dfrbp4_crosscheck.py compares with a run of its own.

Found in use
------------

.. list-table:: Faults found while building the library
   :header-rows: 1
   :widths: 14 27 8 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1 Width rows stated at the prBoundary
     - ``signoff`` measures width_um at the layout's bounding box, which holds the NWell drawn 0.24 um beyond each side of the prBoundary.
       sp_tgmux2_1 read 3.36 um against a 2.88 um row and could never pass.
     - medium
     - Each width row states the drawn extent, the prBoundary width of the same site count plus 0.48 um.
       No site count changed, and the project's own prBoundary width check was removed.
     - The spec check of every ``signoff run``.
   * - W2 A Liberty slew 30% low passes where the outputs load each other
     - In a copy of the typical Liberty, the fall slew of sp_xnx2_1 from B to X with A low, at the seventh input slew (2.5074 ns) and the fifth load (0.108 pF), was scaled by 0.7 from 1.405 to 0.983 ns.
       The arcs check of ``signoff run`` simulated that point and passed it, because X and XN load each other and the check accepts any value from XN at 1 fF to XN at the table's load (867.6 to 1406 ps).
       The entry was one of eight mutants drawn at random, and six of them were caught.
     - medium
     - A pending row whose reason starts with tool: says what was seen, and a small check of the project's own stands in.
       It re-simulates that entry by the characteriser's definition (both outputs at the table's load) and must fail on the scaled entry.
     - The project's entry check and its tests, with the tool row brief:tool:arcs_shared_outputs  of the pending list.
       In the typical Liberty of the run of ``make bench-char`` on 2026-12-20 (the characterisation cost guide) the entry reads 1405.1 ps in the table and 1405.0 ps in ngspice, and the scaled copy (983.6 ps) fails.
   * - W5 XN timed with X unloaded
     - The characteriser timed each output of sp_xnx2_1 with 1 fF on the other. In the earlier circuit XN came from X through an inverter, so with one sp_dca_1
       on each output, as in the block, the Liberty put XN 32 ps at most behind X where the bench xskew_sp_xnx2_1 gives 100 ps at typ.
     - high
     - sp_xnx2_1 is characterised with X and XN at the same load of each table entry, as one sp_dca_1 loads both; its present circuit,
       whose outputs meet in the feedback pair, keeps that.
     - tests/test_xskew_crosscheck.py: the bench's lag of XN behind X at each of its eight edges against the Liberty arcs.
   * - W6 A skew bench that passes a dead cell
     - The bench xskew_sp_xnx2_1 counted crossings from the start of the run; where X never switched its measurements failed and it
       printed 0 ps of skew. A sizing sweep met this with a feedback pair strong enough to latch the pass core.
     - high
     - Each edge is timed from its own slot, and a crossing that is missing or later than its 2 ns slot leaves no skew_ps, which fails the row.
     - tests/test_xskew_bench.py: an output held low, and a crossing 2.1 ns late.
   * - W7 Shared lines that stop at the outer bits
     - The Metal3 lines of CKN, CKP and RESET_B in sp_dfrbp4_1 first ran from the tap of bit 0 to the tap of bit 3, so the outputs of the
       inner bits lay under them and those of the outer bits did not. The inner bits were slower to Q, and the spread came to 4.9 ps at
       the slow corner, against the 5 ps of the spread row.
     - medium
     - The lines run the whole width of the cell, so every bit has them above it alike.
     - The bench clkq_sp_dfrbp4_1 and its spread rows in every ``signoff run``.
   * - W8 Checks that stop at a configuration's edge
     - With sp_dfrbp4_1 judged in a configuration of its own, ``signoff`` judged the locked width and bench rows of the other configuration's cells and failed them ("sp_xnx2_1 has no layout yet"), never placed sp_dfrbp4_1 beside the other three cells in its abutment array, and refused a probe block that placed a cell the configuration did not list ("lvs: sp_dfrbp4_1 is not in library.cells").
     - medium
     - signoff/central.toml lists all four central cells with csla16_central, so its abutment and routed checks see every pair and the whole block.
       The faults of sp_dca_1 sit in signoff/central-dca.toml with sp_dca_1 alone, which judges the locked rows of the other three cells as failed; each such row is a pending row whose reason starts with tool: and names the configuration that judges it.
       ``make abut`` stays for the further cells, which will sit in another configuration, and runs outside CI.
     - The abutment and routed checks of signoff/central.toml, tests/test_abutment.py (a planted Metal1 bar across a cell edge fails M1.b at every junction), and the CI guide's table of the routed probe.
   * - W9 A setup sweep that could not tell a setup twice as long
     - The setup cross-check of sp_dfrbp4_1 swept D0 from 0 to 248 ps, while twice the Liberty setup is 285.8 ps, so a setup that long would have stopped the test as "even 248 ps fails" rather than at its "twice as long" assertion.
     - low
     - The coarse sweep reaches 320 ps, and the test asserts that its end lies past twice the Liberty setup and 8 ps.
     - tests/test_dfrbp4_crosscheck.py, setup against a sweep.
   * - W10 A dont_touch on the registers stops global placement
     - With set_dont_touch on every instance, as the plan gave it for every ``sp_`` instance, the timing-driven global placement of csla16_central stopped with "RSZ-3006 Failed to insert buffer before loads for net RESET_B", because the RESET_B pin of each sp_dfrbp4_1 was dont_touch.
     - medium
     - set_dont_touch covers every datapath instance (sp_xnx2_1, sp_dca_1, sp_tgmux2_1, the restoring sg13g2_inv_1 and the stage sg13g2_buf_4) and leaves the registers free, which the resizer cannot remove, so it can buffer RESET_B and CLK.
     - ``sprig block csla16_central``, whose count of every RTL cell in the final database fails a removed or resized datapath instance.
