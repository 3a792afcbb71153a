Design review
=============

We keep every fault that review has found in SURA and in the LNA in this one
table, with its fix and the test or run that shows the fix.

- F1 to F9 come from a design review held before any work was filed.
- C1 and C2 are the two cases of a second review of the design, on the trim
  DAC's switches and on the emitter bond wires.
- R1 to R4 come from a review of the changed design after the first landing,
  and R5 from sp runs at code 0 on the own extraction. They stay open until
  the trim and the match are rebuilt.
- P1 to P8 come from a review of the landed tree, which fed bad inputs to the
  commands and ran the dc bench at the crossing corners.
- B1 to B12 come from a second bad-input probe of 53 cases, run on the
  repaired tree at 03fb89c.
- H1 to H6 come from a read of the whole tree for facts held twice and for
  notes that drift from the code, before the core layout.
- L1 to L16 come from the first layout of lna_bias (its DRC runs) and from a
  second read of its tiler at 960ba14.
- L17 to L25 come from the first layout of lna_core (its LVS and extraction
  runs), from the fault copies, and from the tests written for its tiler.
- L26 to L32 come from a layout read of lna_core at 00d50b2, which measured
  its wiring in KLayout against the process specification's current limits
  and counted its resistance in squares, and from a probe of the run folders
  of ``sura spice``.
- D1 to D3 and D5 come from the review of the plan's fourth turn (a
  stability replica of the core, and the plan's figures for the own
  extraction and the CI budget).
- T1 comes from timing ``sura net`` on two CPUs.

The figures in the failing-case column of the F and R rows are from ngspice
runs on the kit made in those reviews. Every figure in the last column comes
from the test or run named beside it, and where the column names a note, the
figures are in that note with their run. A fault is rated high when it lets a
wrong figure pass sign-off or stops every run, and medium or low when it costs
margin or convenience.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix (or the reason for none)
     - test or run
   * - F1
     - ngspice's ``.sp ... donoise`` refers NF to the circuit temperature, so
       an LNA of exactly 1.80 dB reads 1.51 dB at 85 C and passes.
     - high
     - Fixed in the sweep and the sp bench, which give
       F290 = 1 + (F_T - 1) T / 290 K. The NF test also found the sp bench
       referring NF to 273 K, which is fixed.
     - ``cargo test --release --locked --test sweep`` holds the fit within 1 %
       of ngspice at 27 C and 85 C ("Noise-parameter sweep", section
       Checks). ``cargo test --release --locked --test rf nf_`` holds the sp
       bench against ``.noise`` at 1.4 GHz and 85 C ("The LNA on the
       schematic", section Second readings).
   * - F2
     - The machine sets PDK=sky130A, so the kit's .spiceinit finds no
       cornerHBT.lib and ngspice exits 1 at ``sura sweep``'s first point and
       in every ngspice test.
     - high
     - Fixed. ``sura::spice::run`` gives every ngspice child
       PDK=ihp-sg13g2 and PDK_ROOT.
     - ``cargo test --release --locked --test spice``,
       npn_op_whatever_pdk_the_parent_has, with PDK=sky130A in the parent and
       with PDK unset. It fails when the child's environment is not set.
   * - F3
     - Q1's base current drops across Rb and the reference's does not. With
       Rb = 3 kohm the core ran at 0.58 m I_ref.
     - medium
     - Fixed in ``sura net`` with equal base-current drops. There is no
       follower because it does not fit the headroom at 1.8 V.
     - ``cargo test --release --locked --test net the_mirror`` holds
       I_C(Q1) within 2 % of k x I_C(Qref) at all seven corners and with Rb
       doubled, and misses by far with the drops unmatched ("lna_core: the
       netlist, its bias and its trim", section The mirror).
   * - F4
     - ``size`` compares Fmin exactly and picks Nx = 1 with m = 270 per side.
     - medium
     - Fixed in ``sura size``. Fmin within 0.05 dB is a tie, and ties go to the
       larger Nx, so ``sura size --rsopt 50`` takes Nx = 10.
     - ``cargo test --release --locked --lib size``
   * - F5
     - ``tile`` wrote lef/ directly, so the rebuilt check compared a file with
       itself.
     - high
     - Fixed. ``sura tile`` writes build/lef/ only and ``make lef``
       copies it to lef/ for a commit.
     - ``signoff run signoff/lna.toml --only rebuilt`` (signoff 1.6c) passes on
       the tree and gives SIGNOFF FAIL on a copy with one line added to the
       committed LEF.
   * - F6
     - Six admittances on one ring gave Rn 0.0016 ohm and Ropt 23.8 ohm for a
       device of 20 ohm and 1351 ohm, with no error.
     - high
     - Fixed. The sweep places the centre and two rings of different
       radius, and the fit fails above a condition bound of 1e3. The sweep's
       condition numbers are in "Noise-parameter sweep", section Result.
     - ``cargo test --release --locked --lib noise``. Six points on one circle
       and six on one line must fail.
   * - F7
     - Magic extracts no wire resistance to an npn13G2. A 600 um emitter strap
       (about 2.6 ohm) moved S11 from -17.1 to -8.5 dB yet would reach
       sign-off at 0 ohm.
     - high
     - The strap resistance is counted by hand from the drawn geometry.
       Sign-off on our own netlist extracted with resistance stays open until
       lna_core is laid out.
     - Hand count from the geometry that ``sura tile lna.toml`` prints
       ("npn_array", section Strap resistance, counted by hand).
   * - F8
     - With the rf_in wire, pads and Cin in the bench, no fixed LB held S11 at
       fast and slow (12 nH gave -7.7 dB at slow and -7.3 dB at fast).
     - medium
     - Fixed on the schematic. ``sura size`` counts the pad, wire and DC
       block in LB, and the design adds C_BE 1.0 pF and shunt feedback with
       LB 4.7 nH. The trim search in the bench is open.
     - ``signoff sim signoff/lna.toml sp --schematic`` at the nominal code
       meets the s11 row at all seven corners, and -12 dB at fast and slow
       ("The LNA on the schematic", section Results at the nominal trim
       code).
   * - F9
     - 20 pF of decoupling behind the supply wires gave K down to -0.73 at
       0.93 GHz at typ.
     - medium
     - Fixed on the schematic. ``sura net`` puts an rsil of sqrt(1.5 nH / C)
       in series with each decoupling MIM, returned on gnd_dec. The mu >= 1.1
       margin is not met (pending row ``lna:spec:mu*``).
     - ``signoff sim signoff/lna.toml stab --schematic`` meets the k and mu
       rows over 0.1 to 20 GHz at all seven corners. The planted fault
       decap_undamped fails spec:s11 at fast, and the faults group of
       ``signoff run`` catches it on the current tree. Figures of both
       runs are in "The LNA on the schematic", sections Results at the
       nominal trim code and Damping of the decoupling.
   * - C1
     - The trim DAC switches are thin-oxide MOS on 1.8 V logic. Their cards
       hold VGS_MAX 1.6 V behind SWSOA, which is off as shipped, so the
       overstress passes with exit 0 and no warning.
     - high
     - Fixed in ``sura net``. Every DAC MOS is sg13_hv_nmos or sg13_hv_pmos,
       and cornerMOShv.lib is loaded beside cornerMOSlv.lib at each corner.
     - Study studies/lv_switch_overstress.py. The dac bench prints the
       largest abs(VGS), abs(VGD) and abs(VDS) over the 16 codes ("lna_core:
       the netlist, its bias and its trim", section Thick-oxide switches).
   * - C2
     - Parallel emitter wires counted as L/n. Two 1 mm wires have
       M = 0.419 nH at 100 um pitch, and three give 0.586 nH against
       L/3 = 0.333 nH.
     - high
     - Fixed in ``sura size``. L_E comes from wire count, length and
       pitch through sura::bondwire, and the pitch is written to lna.toml.
     - ``cargo test --release --locked bondwire``
   * - R1
     - M at 1.4 GHz falls at every code step at all seven corners, so a trim
       that ranks codes by it stops at an eligibility edge. At cold_slow it
       picks 15 and trim_inside fails, and at the other six it passes while
       saturated.
     - high
     - Open until ``sura trim`` is built.
     - None until ``sura trim`` is built.
   * - R2
     - A code trimmed at one temperature and held at another breaks idd and
       VCE (tt trimmed at 27 C to code 14, then run at 85 C, gives idd 8.02 mA
       and Q2 VCE 0.186 V).
     - high
     - Open until ``sura trim`` is built.
     - Rows idd_held, vce_min_held and vce_max_held are in the specification
       and pending until ``sura trim`` is built.
   * - R3
     - Q2's VCE falls under 0.4 V at the hot crossing corners.
     - high
     - Open, see row P7.
     - See row P7.
   * - R4
     - The match, not the transistor, sets the noise. The best variant that
       held every row reached 1.22 dB at slow.
     - medium
     - Open. The intended fix is the thesis's bandwidth extension (section
       4.7.1) in place of the resistive feedback, at the least-M bias.
     - None yet.
   * - R5
     - Q1 carries about twice the least-M current at code 0, so the
       specification's trim saturates there and trim_inside fails at every
       corner. Benches print code 8, which hid it.
     - high
     - Open until the least-M design.
     - None yet.
   * - D1
     - A check of the own extraction on total capacitance alone passes a
       netlist without b1 and emit, which hold 12 % of Magic's total and set
       S11.
     - high
     - Fixed. ``make pex-check`` compares the capacitance of rf_in, b1, emit,
       q1c, outc and rf_out and the couplings of b1 to emit and q1c with
       Magic's netlist, each within a ratio of 0.5 to 1.5 (0.82 to 1.04 at
       f4910f8, doc/extraction.md). The fault pex_b1_capacitance_stripped
       leaves b1's capacitors out and the comparison names b1.
     - ``make pex-check``; kit/ihp-sg13g2/test_pex_built.py
       (test_b1_capacitance_stripped_fails); the fault
       pex_b1_capacitance_stripped in the signoff run at 6a2e7a4.
   * - D2
     - rf_in kept no resistance in the planned own netlist, where 0.8 ohm takes
       the design's noise margin.
     - medium
     - Fixed. rf_in, b1 (with both plates of Cin), emit, q1c, outc, rf_out,
       vdd, vcas and vss keep their resistor networks, with a port at every
       device terminal. rf_in has 0.21 ohm from its pin to the first Cin plate
       and 0.09 ohm on to the second.
     - ``make pex`` (build/pex/lna_core_report.txt); ``make pex-check``
       (Cin plates to Q1's bases 0.400 ohm against 0.45 ohm by hand).
   * - D3
     - A damped MIM beside Q2's base, returned on gnd_dec, gave K 0.84 at
       9.4 GHz at fast in the review's replica, because the gnd_dec wire makes
       Q2's base inductive. The layout's accidental 150 ohm of vcas wire had
       kept it stable.
     - high
     - Not mended. On the schematic the stab bench holds K and mu at every
       corner with the decoupling right at Q2's base (K 1.121 at fast), and
       every drawable series base resistor takes S11 at slow past its row.
       With the decoupling drawn beside Q2 the extracted core failed k and mu
       at six corners (K 0.442 at fast), and no base resistor up to 300 ohm
       or damping up to 200 ohm held K on that netlist. The decoupling stays
       in lna_bias behind its wiring, and rb2_ohm stays an option at 0.
     - studies/q2_base_damping.md (schematic, every corner); the signoff run
       at 7aab819 and its extracted stab deck at fast edited by hand
       ("lna_core", doc/lna_core.md, section Q2's base); the signoff run at
       c08a70e holds K 1.078 and mu 1.032 at fast.
   * - D5
     - The CI budget left out the extractions and the faults group: about
       3,330 s on two cores by the plan's figures, with three own extractions
       at 294 s each.
     - medium
     - Fixed for this landing. The own extraction takes about 38 s (kit LVS
       deck 4.3 s, KLayout-PEX 22.4 s, resistor networks 10.8 s) and is run
       once; the faults that redraw the layout extract again. The spec group
       on the own netlist took 62 s in CI, against 304 s on Magic's netlist
       on two cores. ``.ci/run`` on a clean clone pinned to two CPUs took
       26 min 14 s (faults 740 s).
     - ``taskset -c 0,1 bash .ci/run`` with an empty HOME at ac308c4;
       doc/extraction.md (section Size and time).
   * - P1
     - Two ``sura sweep`` runs with different --nx in one run folder shared
       run folders. One of ten wrote a wrong sweep file with exit 0, and the
       others failed with misleading device-physics messages.
     - high
     - Fixed. A run claims its run folder through a lock file (sura.lock)
       that is released when the process ends. A second sweep, size study or
       net derivation in a held folder fails at once, naming the holder.
     - ``cargo test --release --locked --test safe_writes a_sweep_into_a_run_folder_in_use``. Before the fix the refused
       sweep ran and wrote its file.
   * - P2
     - ``sura sweep --out lna.toml`` replaced the design record.
     - high
     - Fixed. ``sura sweep`` replaces only an earlier sweep file, and
       checks that --out can be written before the first simulation.
     - ``cargo test --release --locked --test safe_writes sweep_``, two cases. Before the fix the record was replaced,
       and an out in a missing folder failed only after every run.
   * - P3
     - A failed ``sura net`` (lna.toml without [assumptions]) still wrote
       [net] into lna.toml.
     - medium
     - Fixed. ``sura net`` checks the kit, [assumptions], [net] against
       [size] and every output folder, and builds every text, before its
       first write. The record is written last.
     - ``cargo test --release --locked --test safe_writes a_net_``, two cases (no [assumptions]; a file named benches).
       Before the fix [net] was written, and cells/ was written before the
       error, which named no file.
   * - P4
     - ``sura net`` accepted kit = "nokit" and wrote every cell and bench.
     - medium
     - Fixed. ``sura net`` opens the kit by name, as ``sura tile`` does.
     - ``cargo test --release --locked --test safe_writes net_refuses_an_unknown_kit``
   * - P5
     - After ``sura size --rsopt 50 --out lna.toml`` moved m from 9 to 28,
       ``sura net`` wrote cells with the old [net] values and said nothing.
     - high
     - Fixed. [net] records the [size] it was derived for (from_nx,
       from_m, from_ic_unit_ma). ``sura net`` fails when [size] has moved,
       and says how to re-derive [net] or keep it.
     - ``cargo test --release --locked --test safe_writes net_refuses_a_net_derived_for_another_size`` (m 9 to 28)
   * - P6
     - The sp and dc benches printed trim_code = 8 whatever code the run set,
       so trim_inside was judged on a constant.
     - high
     - Fixed. Both benches print the code read as logic levels at the
       trim pins after the op. trim_inside stays pending until the trim
       search of ``sura trim``.
     - ``cargo test --release --locked --test net the_benches_print``, dc at
       codes 5 and 10 and sp at code 3. Before the fix dc read 8 at code 5.
   * - P7
     - At code 8 on the schematic, Q2's VCE is 0.235 V at hot_mixed and
       0.328 V at hot_fast, against the 0.4 V row. Q1's VCE is 0.423 V at
       cold_slow and 0.418 V at cold_mixed, just above it.
     - high
     - Open. The four corners and the held-code rows are in the
       specification, and the headroom is design work still to do. Pending
       row ``lna:spec:vce_min*``.
     - ``signoff sim signoff/lna.toml dc --schematic``, seven corners.
   * - P8
     - Smaller faults of the probe. ``sura size | head -1`` panicked on the
       closed pipe. Write errors named no file, a failed write could leave a
       .part file, and a killed ``sura tile`` left its klayout child running.
       ``sura size`` read lna.toml only after its report, and
       ``--freq -1.4e9`` reached clap as an unknown flag.
     - low
     - Fixed. Output ends quietly on a closed pipe. Files are written whole
       through an unnamed file that is renamed into place. klayout and ngspice
       children get SIGKILL when sura ends. ``size`` reads its record first,
       and sweep and size take negative numbers.
     - ``cargo test --release --locked --test safe_writes``: size_exits_quietly_on_a_closed_pipe,
       size_reads_the_record_before_the_report,
       a_killed_tile_leaves_no_klayout_and_no_file and
       a_negative_number_gets_the_options_own_message all failed before the
       fix. ``cargo test --release --locked --lib files`` tests the whole writes
       and the write checks.
   * - B1
     - Two ``sura tile`` runs into one --out (nx = 10, then nx = 3) both
       exited 0 with the GDS of one design beside the LEF of the other. The
       first run's ring check read back the second run's GDS.
     - medium
     - Fixed. ``sura tile`` holds its --out folder (OUT/sura.lock) for the
       whole run, as sweep holds its run folder.
     - ``cargo test --release --locked --test safe_writes a_tile_into_an_out_in_use_is_refused``
   * - B2
     - Two ``sura net`` runs into one --root both exited 0. benches/dc.sp
       held code 5 and sp.sp and stab.sp code 8.
     - medium
     - Fixed. ``sura net`` holds ROOT/build/net from its checks to its last
       write, and claims --run-dir once where both are one folder.
     - ``cargo test --release --locked --test safe_writes a_net_into_an_output_folder_in_use_is_refused``
       and ``--test net`` (net_refuses_an_output_folder_in_use_before_simulating,
       a_run_dir_that_is_the_output_folder_is_claimed_once).
   * - B3
     - ``sura size --out link/lna.toml``, a symlink, replaced the link by a
       plain file and left the real record as it was.
     - medium
     - Fixed. A link is written at the file it resolves to and stays a link.
       A dangling link is refused by name.
     - ``cargo test --release --locked --lib files`` (a_link_is_written_at_the_file_it_names,
       a_dangling_link_is_refused_by_its_name) and ``--test safe_writes size_writes_a_linked_record_at_its_file``.
   * - B4
     - ``sura sweep --out`` on a FIFO, or on a link to a device, exited 0 and
       put a regular file in its place.
     - medium
     - Fixed. An existing target that is not a regular file, after links,
       is refused before the first simulation.
     - ``cargo test --release --locked --lib files a_target_that_is_no_regular_file``
       and ``--test safe_writes sweep_refuses_an_out_that_is_no_regular_file``.
   * - B5
     - ``sura size`` took a sweep whose currents were negative and wrote
       ic_unit_ma = -0.2238 into [size].
     - medium
     - Fixed. Every figure of every sweep point is checked on load, each
       within its bound (the current at most Nx times the npn13G2's ICMAX of
       3.5 mA per stripe, SG13G2 Process Specification, section 3.1).
     - ``cargo test --release --locked --test size``. Sixteen cases set one
       value of tests/cases/sweeps/nx2_short.toml just past its bound, or to
       NaN or infinity, and the bounds themselves load.
   * - B6
     - With stderr full or closed, every error path panicked and exited 101,
       ``sura trim`` included.
     - low
     - Fixed. The last message is written without a panic, so a failure
       exits 1 and an unbuilt command 2.
     - ``cargo test --release --locked --test safe_writes a_stderr_that_takes_nothing_keeps_the_exit_code``
   * - B7
     - A killed ``sura tile`` left its klayout folder /tmp/sura-leaf-XXXX,
       and so did every test run.
     - low
     - Fixed. klayout draws in OUT/.leaf-XXXX, and the next run into OUT
       removes what a killed run left. A SIGKILL cannot be caught, so the
       folder stays until then.
     - ``cargo test --release --locked --test safe_writes a_killed_tile_leaves_no_klayout_and_no_file``
   * - B8
     - ``sweep --temp nan``, ``--temp 1e6``, ``--jc-max 1e6`` and a [size]
       with ic_unit_ma of 0, NaN or -0.7 or without le_wires failed only
       after an ngspice run, the last naming lna.toml whatever the record.
     - low
     - Fixed. The temperature must lie from -40 to 125 C (the SG13G2 Process
       Specification, section 1.2), a density at most 55.6 mA/um^2, and every
       [size] figure is range-checked on load. ``sura net`` looks up every
       [size] key it derives from before simulating, naming the record.
     - ``cargo test --release --locked --test sweep temperature_and_density_bounds``
       and ``--test net`` (a_size_without_a_key_net_needs_is_refused_before_simulating,
       a_unit_current_out_of_range_is_refused_before_simulating).
   * - B9
     - [net] has no upper bounds. cbe_pf = 1e9 gave a MIM 815 mm on a side
       with exit 0.
     - low
     - Open. The bounds that matter are the core's area and the die's,
       which come with the lna_core layout.
     - None yet.
   * - B10
     - A record of mode 0444 was replaced by ``size`` and ``net``, and came
       back as 0644.
     - low
     - Fixed. A read-only target is refused, for root too, and a replaced
       file keeps its mode.
     - ``cargo test --release --locked --lib files`` (a_read_only_target_is_refused,
       a_replaced_file_keeps_its_mode) and ``--test safe_writes size_refuses_a_read_only_record``.
   * - B11
     - A run that fails on its seventh file (a file-size limit) leaves six
       new files beside an old seventh. Each file is whole.
     - low
     - Open. Seven files in three folders cannot be replaced in one step.
       A rerun writes the whole set again, as the probe's rerun did.
     - None.
   * - B12
     - Smaller cases. A run killed between link and rename leaves a hidden
       ``.NAME.sura-PID-N.tmp`` that no later run removes. A reused run folder
       keeps an earlier sweep's point folders. ``--nx -2`` gets clap's range
       message. ``sura trim`` and ``sura check`` exit 2 both when not built
       and on a usage error. With stdout full, sweep, net and tile write
       their files and then fail.
     - low
     - Open, each noted here. None lets a wrong figure pass.
     - None.
   * - H1
     - ``sura size`` used its own bond wire (1 nH/mm), pad, DC block and wire
       pitch, while ``sura net`` and the benches read lna.toml [assumptions].
       With wire_nh_per_mm = 0.8 the emitter wires were sized for 1 nH/mm and
       simulated at 0.8.
     - medium
     - Fixed. ``sura size`` reads [assumptions] and refuses a record without
       it. The DC block (dc_block_pf) and the wire pitch (wire_pitch_um) are
       keys there, and the supply wires of the benches use the same pitch.
     - ``cargo test --release --locked --test size``
       (a_lower_wire_inductance_reaches_size_and_the_benches,
       size_refuses_a_record_without_assumptions).
   * - H2
     - The derivation of [net] and the record's check took a 1.8 V supply and
       a 50 ohm source of their own, not the corners' vdd and z0_ohm.
     - low
     - Fixed. derive takes the typical corner's vdd and z0_ohm, and vcas and
       vb are held below the least vdd of all corners.
     - ``cargo test --release --locked --test net``
       (vcas_and_vb_lie_below_the_least_supply_of_the_corners,
       derive_follows_the_typical_supply_and_the_source_resistance).
   * - H3
     - The design studies retyped the sp and stab figure lines, the limits
       and the corners' model lines, and read ngspice's output without its
       exit status. Their vcas rule used the current and VBE of the m = 28
       design.
     - medium
     - Fixed. The studies are in studies/. They take their decks from
       ``sura deck``, run them through ``sura spice`` and read the limits
       from the specification.
     - ``python3 studies/test_sura_run.py`` (in ``make test``), and
       ``cargo test --release --locked --test net
       each_figure_name_and_model_file_is_written_in_one_file``.
   * - H4
     - Bench figure names were written in tests/net.rs, tests/rf.rs and
       tests/skrf_stab.py as well as in the benches.
     - low
     - Fixed. Each name is a constant of src/net/benches.rs.
     - The test named in H3.
   * - H5
     - Notes and comments that the code no longer bore out: a 1.0 mA bias
       reserve and a follower in the sizing note (the code keeps 0.5 mA and
       has no follower), 2.5 mA per collector spine (2.7 mA at 8 mA), no room
       for a TopMetal1 slit (4.95 um between the TopVia1 arrays, 4.8 um
       needed), ``--jc`` taking the m of least M (it takes the m of Ropt
       nearest rsopt), and a README that had ``.ci/run`` run the sweeps.
     - low
     - Fixed in doc/, src/tile/array.rs, src/main.rs, src/size.rs and the
       README.
     - The runs named in "Sizing: Nx, m and bias" and "npn_array".
   * - H6
     - The first formatting of the tree with cargo fmt and the split of
       src/net.rs into src/net/ left five fault patches without their context
       (dac_leg_weight, decap_undamped, double_mirror_ratio, shrink_cascode
       and fitter_bopt_sign), and the faults group reported errors.
     - medium
     - Fixed. The patches were made again on src/net/core.rs and
       src/noise.rs.
     - ``.ci/run`` on a clean clone at 412119c, faults 11 of 13 caught, the
       two misses listed in signoff/pending.
   * - L1
     - A 10 pF MIM, an 81.57 um square of 6654 um^2, is over MIM.g's 5625 um^2
       for one MIM device. DRC of lna_bias failed on the vcas decoupling.
     - high
     - Fixed in lna_bias. ``sura::net::cmim_parts`` splits a MIM into equal
       squares, so the vcas decoupling is two 5 pF MIMs behind its one rsil.
       Cin, Cout and the vdd decoupling of lna_core are still over, and stay in
       signoff/pending (cell:lna_core).
     - drc:lna_bias in the signoff run at ed27170. ``cargo test --release
       --locked --lib resistor_geometry_by_hand`` holds the split at 8.4 and
       8.5 pF.
   * - L2
     - An ntap1 at each end of the PMOS row only left seven PMOS over 20 um
       from a well tie (LU.a).
     - medium
     - Fixed in the floorplan: an ntap1 every five PMOS.
     - drc:lna_bias at ed27170.
   * - L3
     - The deck ORs the ntap1's drawn nBuLay with the nBuLay it makes from
       NWell, which left slivers under NBL.a's 1 um.
     - medium
     - Fixed. One nBuLay goes over each run of PMOS and ntap1.
     - drc:lna_bias at ed27170.
   * - L4
     - Ties inside the row's thick oxide broke NW.e1 (0.62 um of NWell round a
       tie in thick oxide) and TGO.a.
     - medium
     - Fixed. Ties sit at the middle of their row's height, and thick oxide
       covers each run of MOS between ties.
     - drc:lna_bias at ed27170.
   * - L5
     - The MOS source and drain strips are 0.16 um wide, under a Via1 of 0.19
       um, so 46 Via1 lacked their Metal1 endcap (V1.c1).
     - medium
     - Fixed. Every branch starts on a 0.29 um Metal1 pad.
     - drc:lna_bias at ed27170.
   * - L6
     - Via stack pads of 0.29 um on Metal2 to Metal4 are under Mn.d's 0.144
       um^2.
     - medium
     - Fixed. Stack pads are 0.4 um.
     - drc:lna_bias at ed27170.
   * - L7
     - In a trial floorplan a switch drain and a leg head of one net came 0.26
       um apart in a channel, and each dropped its own Via2 (V2.b).
     - medium
     - Fixed. Branches of one net within 0.6 um are bridged on Metal2 and share
       a Via2. The tiler's wiring check now also fails on close cuts and on
       same-net notches.
     - ``cargo test --release --locked --test bias
       wiring_that_touches_another_net_is_caught``; drc:lna_bias on the trial
       floorplan.
   * - L8
     - A MIM whose branch leaves by the top (a mirrored MIM row) got a TopVia1
       half outside its TopMetal1, and no check saw it.
     - high
     - Fixed. TopMetal1 extends 0.42 um round the TopVia1 on either side of the
       track.
     - ``cargo test --release --locked --test bias
       a_mirrored_mim_row_keeps_every_topvia1_inside_topmetal1``.
   * - L9
     - The NWell was one box per row, so an NMOS placed between PMOS lay in it.
       A ptap1 on vdd and a PMOS well with no ntap1 were accepted.
     - high
     - Fixed. Wells go over each run of PMOS and ntap1, each run must hold an
       ntap1, a ptap1 must tie the substrate net and an ntap1 a PMOS body net.
     - ``cargo test --release --locked --test bias
       an_nmos_between_pmos_lies_in_no_nwell_and_a_well_needs_its_tie``;
       ``--lib an_entry_that_names_no_device_fails``.
   * - L10
     - The read-back took the leaves' outlines from memory, so a GDS that lost
       a leaf cell passed.
     - medium
     - Fixed. Outlines come from the file, and the top cell's shapes and labels
       are counted.
     - ``cargo test --release --locked --test bias
       a_gds_that_lost_a_leaf_cell_or_a_shape_fails_the_read_back``.
   * - L11
     - A MOS with ng above 1 was drawn with its further strips left floating.
     - medium
     - Fixed. The tiler refuses ng other than 1.
     - ``cargo test --release --locked --test bias
       a_multi_finger_mos_is_refused``.
   * - L12
     - A terminal label inside the outline of a shape that is no rectangle was
       accepted.
     - low
     - Fixed. Terminals are read from rectangles only.
     - ``cargo test --release --locked --lib
       a_missing_twice_or_stray_label_fails``.
   * - L13
     - XCD_VCAS_* would name no device if the split left one part, XCD_VCAS.
     - low
     - Fixed. A series ending in an underscore also takes the bare name.
     - ``cargo test --release --locked --lib
       a_series_ending_in_an_underscore_takes_the_bare_name``.
   * - L14
     - Channel clearances are one value (0.6 um) for every layer, so two MIM
       branches on TopMetal1 facing across a channel get no order.
     - low
     - Not fixed. The wiring check stops the tile and names the nets.
     - None beyond the check.
   * - L15
     - The tiler traces no connectivity of its own, so an open is found only by
       LVS.
     - medium
     - Not fixed. LVS of lna_bias is in every sign-off run and catches
       dac_leg_left_out.
     - The faults group at ed27170.
   * - L16
     - The GDS differs from run to run in its timestamps (npn_array's too).
     - low
     - Not fixed. [[rebuilt]] compares the LEF, which is the same.
     - None.
   * - L17
     - In the extracted lna_core every HBT terminal of a net is joined at one
       node of the net's resistor network. For b1 that node is Rb's end, so
       38 ohm of Rb's feed and the base straps sit in series with Q1's base;
       RL's vdd head gets 18.5 ohm.
     - high
     - Not fixed: a tool limit (Magic gives the wires to an npn13G2 no
       resistance). Listed as extraction:hbt_nodes in signoff/pending, with
       the figures of the extracted deck with those resistors shorted in
       doc/lna_core.md.
     - Extracted decks of the signoff run at 54126f5, run again by hand.
   * - L18
     - The first core layout joined vdd, vss and gnd_dec: the Metal4 pad of
       gnd_dec's Metal5 to Metal3 stack crossed the vss and vdd wires from
       lna_bias.
     - high
     - gnd_dec's leg to the edge is on Metal5, so no stack is needed there.
       sura tile now refuses a wire or pad closer than its spacing to another
       net's wire or terminal.
     - LVS of lna_core at 85c8789; src/tile/core_tests.rs.
   * - L19
     - The shifts and gaps of [layout.core] are set for three units a row.
       With m = 4, or Q2 as one unit, wires of the table landed on other nets
       (fb on rf_in, rf_in on emit), which only LVS saw.
     - medium
     - The wire check of L18 stops sura tile and names the wires. m = 8 draws
       and passes DRC and LVS. The faults halve_units and shrink_cascode_k
       are held on the schematic.
     - signoff run --only drc,lvs on copies with m = 8, m = 4 and Q2 as one
       unit.
   * - L20
     - A wire that reaches a MIM's top plate from below would put its Metal5
       pad and cuts inside the MIM and short the two plates.
     - high
     - sura tile refuses a cut, or Metal5 or TopMetal1 of another net, over a
       MIM.
     - src/tile/core.rs check_wires.
   * - L21
     - check_gds took a label on any pin shape of its metal, so a label moved
       onto another port's pin passed.
     - medium
     - A pin that holds two labels fails.
     - src/tile/core_tests.rs, a_label_moved_onto_another_ports_pin_fails.
   * - L22
     - A run that fails in the core stage leaves the lna_core.gds and .lef of
       an earlier run in the same folder.
     - low
     - Not fixed.
     - None.
   * - L23
     - When a cell's only instance is removed from the core's GDS, check_gds
       reports the cell as a second top cell, not as a missing instance.
     - low
     - Not fixed. The run fails either way.
     - src/tile/core_tests.rs.
   * - L24
     - The core's own wire check looks at wires and terminals only, not at
       the metal inside npn_array, lna_bias or the leaves.
     - medium
     - Not fixed. DRC and LVS of lna_core are in every sign-off run.
     - The faults group (q1c_cuts_left_out) at 54126f5.
   * - L25
     - The core's LEF obstructions are one bounding box per instance and
       layer.
     - low
     - Not fixed. signoff's lef check passes, and the core is not placed by a
       router yet.
     - None.
   * - L26
     - RL's vdd head joined the 9.5 um Metal3 vdd strap through one Via1 and
       one Via2 cut, 16 to 19 times their limit at 6.3 to 7.5 mA, with about
       18.8 ohm in series with RL (0.11 V of Q2's VCE). ``stack()`` fell back to
       one centre cut where its cut array came out empty, because the strap
       stopped at the middle of the 0.26 um head. The rf_out termination's
       head had one cut a level too.
     - high
     - Fixed. A stack with no room for a cut array is an error that names the
       wire. A wire with ``full = true`` covers the whole of each end, and
       every resistor head of [layout.core] has it. The vdd strap is 10 um
       and takes the head through 24 cuts a level. ``sura tile`` holds every
       DC path to its current limit (L29). vce_min rose by 0.10 V at
       hot_mixed after extraction.
     - src/tile/core_tests.rs,
       a_stack_without_room_for_a_cut_array_fails_naming_the_wire; tests/core.rs,
       the_vdd_head_of_rl_against_a_hand_count; the fault supply_head_one_cut;
       the signoff run at c08a70e (vce_min 0.255 V at hot_mixed against
       0.153 V at 54126f5).
   * - L27
     - The pending row extraction:hbt_nodes and doc/lna_core.md called the
       18.5 ohm at RL's vdd head an artifact of the extraction, and the column
       "seven resistors shorted" shorted that real resistor too.
     - medium
     - Fixed. The row says what was shown: Magic joins the HBT terminals of a
       net at one node, Rb's end for b1. The shorted column shorts the six b1
       resistors only.
     - signoff/pending; doc/lna_core.md, section Why the rows moved, with the
       extracted decks of the signoff run at c08a70e.
   * - L28
     - The 2 um Metal4 drop from RL's outc head to Q2's collector bar carried
       6.3 to 7.5 mA against 4 mA, and the 4 um collector bar, fed from its
       left end, ran at 79 to 94 % of its limit.
     - high
     - Fixed. The drop is 6 um (12 mA) and the collector bar of npn_array is
       6 um. The bar is still fed from its left end and carries 7.1 mA along
       its length, 59 % of its limit.
     - The current check of ``sura tile lna.toml`` at c08a70e ("lna_core",
       doc/lna_core.md, section Current density).
   * - L29
     - Neither signoff nor SURA checked current density.
     - high
     - Fixed. ``sura net`` measures the current into every terminal of
       lna_core and lna_bias at the corner and code of the largest supply
       current within the idd row into lna.toml [currents]. ``sura tile``
       holds every wire, stack, resistor head, collector bar and array strap
       to section 2.15 of the process specification, prints each path's
       margin and stops naming a path over its limit. A missing, stale or
       garbled [currents] fails before the first leaf.
     - src/tile/current_tests.rs (a path just past and just inside its limit,
       a stack one cut short, the table's order both ways, the lateral
       current of a fed bar); src/net/currents.rs (the largest current both
       ways, a tie, just past the limit, no code within it, a garbled table);
       tests/core.rs, a_missing_stale_or_garbled_current_record_fails;
       tests/net.rs, the_recorded_currents_match_the_dc_bench (the dc bench
       at the recorded corner and code, and the currents into vdd against
       the supply); the fault supply_head_one_cut.
   * - L30
     - Q2's base reached its decoupling through about 153 ohm of 0.3 to 0.5 um
       wire, an accident that keeps the cascode stable.
     - high
     - Not mended, see D3.
     - See D3.
   * - L31
     - The guard rings of Q1 and Q2 reached the vss pin through about 96 ohm
       of Metal1 ring and 0.4 um Metal3 and Metal4 through lna_bias.
     - medium
     - Fixed. The vss pin is a TopMetal1 strap from Qref's emitter, and the
       rings join Qref's ring on Metal1 and Metal2 and the strap by a 2 um
       Metal3 tie. A hand count of squares gives about 4 ohm from the middle
       of Q1's ring to the pin and about 10 ohm from Q2's, most of it along
       the 1 um Metal1 rings themselves.
     - LVS and DRC of lna_core in the signoff run at c08a70e; the count in
       "lna_core", doc/lna_core.md, section Floorplan.
   * - L32
     - ``spice::run`` wrote deck.sp, .spiceinit and ngspice.log with plain
       writes: a FIFO at ngspice.log hung ``sura spice`` after ngspice had
       finished, and a read-only deck.sp was replaced with exit 0.
     - medium
     - Fixed. The three files are checked before ngspice starts and written
       through the project's safe writer.
     - ``cargo test --release --locked --test safe_writes spice_``: a FIFO at
       the log and at the deck, a read-only deck and .spiceinit, and a rerun
       in the same folder.
   * - T1
     - ngspice ignores OMP_NUM_THREADS and starts an OpenMP thread for every
       CPU it may run on. Runs that share two CPUs spin against each other:
       ``sura net`` took 3 min 49 s on two CPUs against 9 s, and two runs of
       one deck on two CPUs 6.1 s each against 1.4 s.
     - medium
     - Fixed. Every run folder's .spiceinit ends with ``set num_threads=1``.
     - ``cargo test --release --locked --test spice every_run_has_one_thread``;
       ``taskset -c 0,1 target/release/sura net lna.toml`` at c08a70e and after.

Proofs of the built parts
-------------------------

The specification names a proof for each built part of SURA and the core.
Each proof below has its case and the run that covers it. The planted faults
are patches in tests/cases/faults/, applied by signoff to a copy of the tree.
Two of them are not caught by the row they are held against, and both stay in
signoff/pending with their figures. The figures of the core's faults are in
"The LNA on the schematic", section Planted faults of the core, with their
run.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - proof
     - case
     - run and result
   * - Lane's fit against closed forms
     - Three two-ports in tests/cases/two_ports/ by En, In and their
       correlation c: uncorrelated, abs(c) = 0.4 at -120 degrees and
       abs(c) = 0.9 at -100 degrees, each with 8 source admittances. F comes
       from the formula under "Calculating Noise Figure" in the two-port noise
       notes, and Fmin, Rn and Zopt from the closed forms under "Minimum
       Noise Figure" (doc/references.md).
     - ``cargo test --release --locked --test two_port_cases``. The fit
       holds Fmin - 1, Rn and Zopt within 1e-6 relative, and a flipped Bopt
       moves Zopt far past that in the correlated cases
       ("Noise-parameter sweep", section Checks).
   * - Bad case files
     - A garbled number, a missing key, an unknown key, three distinct
       admittances in five points and abs(c) = 1.05.
     - Same test. Each fails with the file name or the reason, and a case
       file that the test does not list fails.
   * - Friis and noise measure
     - tests/cases/friis.toml, two stages in both orders: a plain pair, a
       pair where the stage of lower F has the higher M (A 1.5 dB at GA
       5 dB, B 2.0 dB at GA 20 dB) and two equal stages.
     - ``cargo test --release --locked --test friis``. The stage of lower M
       first gives the lower total, so ordering by F loses in the second
       pair ("Noise-parameter sweep", section Checks).
   * - fitter_bopt_sign
     - Bopt = D/2B in ``lane_fit``.
     - ``signoff run signoff/lna.toml``, faults. two_port_cases fails with
       "Zopt off" for the two correlated cases.
   * - Guard ring, in the product
     - ``sura tile`` reads build/gds/npn_array.gds back. A 1 nm gap on
       Activ, pSD or Metal1, no ring, a side without contacts, an HBT
       outside the ring and a missing or cut-short GDS fail.
     - ``cargo test --release --locked --test tile`` and
       ``cargo test --release --locked --lib tile::ring``.
   * - guard_ring_open, guard_ring_deleted
     - The ring's top side opened on Activ and Metal1, and no ring drawn.
     - ``make layout`` fails with "guard ring open" and with "no guard ring
       around every HBT" (signoff, faults).
   * - base_emitter_short
     - A Metal2 tab from a base rail to an emitter plate in one unit.
     - lvs:npn_array fails: the ports b and e are shorted (signoff, faults).
   * - strap_spacing_cut
     - A base-rail tab 0.18 um from an emitter plate on Metal2.
     - drc:npn_array fails on M2.b (0.21 um), and LVS of the patched copy
       stays clean. The kit's deck does not report Mn.e for the tab.
   * - halve_units
     - m = 4 in lna.toml where sizing gave 9, so Q1 and Q2 each have four
       units.
     - spec:s11 fails (signoff, faults). Held against spec:nf
       (halve_units_nf) it is not caught. Pending row
       ``lna:faults:halve_units_nf``.
   * - shrink_cascode
     - Q2 drawn as one npn13G2 unit of Nx = 10 instead of the array.
     - Not caught by spec:s21. Pending row ``lna:faults:shrink_cascode``.
       Held against spec:k (shrink_cascode_k) it is caught.
   * - double_mirror_ratio
     - Qref drawn with ref_nx / 2 stripes, so the mirror ratio doubles.
     - spec:idd fails (signoff, faults).
   * - lna_bias floorplan and wiring, in the product
     - ``sura tile`` resolves [layout.bias] against the netlist and reads the
       GDS back. A device that no row places, one placed twice, an entry
       that names no device, a garbled table, wiring of two nets too close,
       close cuts, a lost leaf cell and a lost shape fail.
     - ``cargo test --release --locked --test bias`` and
       ``cargo test --release --locked --lib tile::floorplan``.
   * - dac_leg_left_out
     - One unit leg of bit 3 (XRLEG3_8) left out of the lna_bias layout.
     - lvs:lna_bias fails: the eight legs of bit 3 merge to W = 3.5 um in
       the layout against 4 um in the schematic (signoff, faults).

Case notes, C1 and C2
---------------------

C1, trim DAC switches on thin oxide at 1.8 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

DAC legs switched by sg13_lv_nmos and sg13_lv_pmos from 1.8 V logic put
1.8 V on a gate whenever a code is held. The SG13G2 Process Specification
(Rev. 1.2, sections 2.1 and 2.2) rates these devices at VGS <= 1.65 V.

The study studies/lv_switch_overstress.py (corner typ, mos_tt, 27 C, ngspice 45) holds
each lv switch at abs(VGS) = 1.8 V and exits 0 with no warning. The PSP cards
carry VGS_MAX = 1.6 V behind the SOA switch SWSOA, which is off as shipped.
With SWSOA = 1 the run prints "Vgs=1.8 has exceeded Vgs_max=1.6", still with
exit 0. No simulated row sees the overstress, so the device choice must
prevent it.

Every MOS that sees vdd or t0..t3 is therefore sg13_hv_nmos or sg13_hv_pmos,
rated at VGS <= 3.3 V for L >= 0.6 um (n) and 0.5 um (p) in sections 2.4 and
2.5 of the same specification. cornerMOShv.lib is loaded beside
cornerMOSlv.lib at each corner, and the kit's cornerMOShv.lib has the same
section names (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs). This is built in the
lna_core netlist, and both signoff's bench decks and SURA's runner load the hv
library. The dac bench's readings of abs(VGS), abs(VGD) and abs(VDS) are in
"lna_core: the netlist, its bias and its trim", section Thick-oxide switches.

Note that the hv card sets VDB_MAX = VSB_MAX = 1.6 V, below its own 3.3 V
rating, so with SWSOA = 1 it flags an hv drain at 1.8 V as well. A DAC bench
that turns SWSOA on must read that flag against the process specification,
not the card.

C2, parallel emitter bond wires without mutual inductance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Counting n parallel emitter wires as L/n leaves out their coupling.
By Grover's formula two 1 mm wires have M = 0.419 nH at 100 um pitch and
0.299 nH at 200 um.

``cargo test --release --locked bondwire`` takes three 1 mm wires at 100 um
pitch with 1 nH/mm. They give 0.586 nH with equal currents (sura::bondwire)
and 0.584 nH when ngspice 45 splits the current over the coupled wires
(tests/bondwire_ngspice.rs). L/3 is 0.333 nH, 43 % low, and the equal-current
figure is 0.34 % high at three wires. The review's estimate of the gain cost,
about 2.6 dB, has not been simulated.

The rule is that L_E comes from wire count, length and pitch through
sura::bondwire, never from L/n, with the pitch in lna.toml and the datasheet.
``sura size`` realises its first-cut L_E this way and writes count, length
and pitch into lna.toml ("Sizing: Nx, m and bias", section First-cut L_E and
LB). Every bench carries the committed design's emitter wires coupled through
the K elements of sura::bondwire's inductance matrix ("The LNA on the
schematic", section The application circuit).
