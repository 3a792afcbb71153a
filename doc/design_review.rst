Design review
=============

We keep every fault that review has found in SURA and in the LNA in this one
table, with its fix and the test or run that shows the fix. F1 to F9 come from
the plan's design review, held before any work was filed. C1 and C2 are the two
cases of the second review of the plan (issue 8). R1 to R4 come from the
plan's review of its changed version and stay open until the trim and the
match are rebuilt. P1 to P8 come from the third review, a review of the landed
tree, which fed bad inputs to the commands and ran the dc bench at the
crossing corners. B1 to B12 come from a second bad-input probe of 53 cases,
run on the repaired tree at 03fb89c.

The figures in the failing-case column of the F and R rows are from the
reviewers' own ngspice runs on the kit, as the plan's review records them.
Every figure in the last column comes from the test or run named beside it. A
fault is rated high when it lets a wrong figure pass sign-off or stops every
run, and medium or low when it costs margin or convenience.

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
     - Fixed (issues 3 and 6). The sweep and the sp bench give
       F290 = 1 + (F_T - 1) T / 290 K. The NF test also found the sp bench
       referring NF to 273 K, which is fixed.
     - ``cargo test --release --locked --test sweep`` holds the fit within 1 %
       of ngspice at 27 C and 85 C (measured 0.5 % or less).
       ``cargo test --release --locked --test rf nf_`` reads
       F290 - 1 = 0.330162 against 0.330166 by ``.noise`` at 1.4 GHz and 85 C.
   * - F2
     - The machine sets PDK=sky130A, so the kit's .spiceinit finds no
       cornerHBT.lib and ngspice exits 1 at ``sura sweep``'s first point and
       in every ngspice test.
     - high
     - Fixed (issue 3). ``sura::spice::run`` gives every ngspice child
       PDK=ihp-sg13g2 and PDK_ROOT.
     - ``cargo test --release --locked --test spice``,
       npn_op_whatever_pdk_the_parent_has, with PDK=sky130A in the parent and
       with PDK unset. It fails when the child's environment is not set.
   * - F3
     - Q1's base current drops across Rb and the reference's does not. With
       Rb = 3 kohm the core ran at 0.58 m I_ref.
     - medium
     - Fixed (issue 5) with equal base-current drops. There is no follower
       because it does not fit the headroom at 1.8 V.
     - ``cargo test --release --locked --test net the_mirror``. The ratio to
       m x I_C(Qref) is 0.992 to 0.999 at typ, fast and slow and with Rb
       doubled, and 0.468 with the drops unmatched.
   * - F4
     - ``size`` compares Fmin exactly and picks Nx = 1 with m = 270 a side.
     - medium
     - Fixed (issue 4). Fmin within 0.05 dB is a tie, and ties go to the
       larger Nx, so ``sura size --rsopt 50`` takes Nx = 10.
     - ``cargo test --release --locked --lib size``
   * - F5
     - ``tile`` wrote lef/ directly, so the rebuilt check compared a file with
       itself.
     - high
     - Fixed (issue 2). ``sura tile`` writes build/lef/ only and ``make lef``
       copies it to lef/ for a commit.
     - ``signoff run signoff/lna.toml --only rebuilt`` (signoff 1.6c) passes on
       the tree and gives SIGNOFF FAIL on a copy with one line added to the
       committed LEF.
   * - F6
     - Six admittances on one ring gave Rn 0.0016 ohm and Ropt 23.8 ohm for a
       device of 20 ohm and 1351 ohm, with no error.
     - high
     - Fixed (issue 3). The sweep places the centre and two rings of different
       radius, and the fit fails above a condition bound of 1e3. The sweep's
       condition numbers lie from 18 to 43.
     - ``cargo test --release --locked --lib noise``. Six points on one circle
       and six on one line must fail.
   * - F7
     - Magic extracts no wire resistance to an npn13G2. A 600 um emitter strap
       (about 2.6 ohm) moved S11 from -17.1 to -8.5 dB yet would reach
       sign-off at 0 ohm.
     - high
     - Strap count done (issues 2 and 4). Sign-off on our own netlist
       extracted with resistance stays open until the lna_core layout (build
       order step 5, no issue filed yet).
     - Hand count from the geometry that ``sura tile lna.toml`` prints (m = 9
       in 3 rows): emitter about 0.05 ohm, base 0.45 ohm fed at the middle of
       pin b and 0.89 ohm fed at one end.
   * - F8
     - With the rf_in wire, pads and Cin in the bench, no fixed LB held S11 at
       fast and slow (12 nH gave -7.7 dB at slow and -7.3 dB at fast).
     - medium
     - Fixed on the schematic (issue 6). ``sura size`` counts the pad, wire
       and DC block in LB, and the design adds C_BE 1.0 pF and shunt feedback
       with LB 4.7 nH. The trim search in the bench is open.
     - ``signoff sim signoff/lna.toml sp --corner C --schematic`` at the
       nominal code gives S11 -15.70, -12.80 and -12.48 dB worst over 1.2 to
       1.6 GHz at typ, fast and slow.
   * - F9
     - 20 pF of decoupling behind the supply wires gave K down to -0.73 at
       0.93 GHz at typ.
     - medium
     - Fixed on the schematic (issues 5 and 6). ``sura net`` puts an rsil of
       sqrt(1.5 nH / C) in series with each decoupling MIM, returned on
       gnd_dec. The mu >= 1.1 margin is not met (pending row
       ``lna:spec:mu*``).
     - ``signoff sim ... stab`` gives least K 1.157, 1.122 and 1.208 and least
       mu 1.043, 1.053 and 1.043 over 0.1 to 20 GHz at typ, fast and slow.
       Without the damping, ``python3 docs/studies/rf_margins.py`` gives K
       0.960, 0.757 and 1.119. ``signoff run signoff/lna.toml --only faults``
       catches decap_undamped by spec:s11 (-7.50 dB at fast).
   * - C1
     - The trim DAC switches are thin-oxide MOS on 1.8 V logic. Their cards
       hold VGS_MAX 1.6 V behind SWSOA, which is off as shipped, so the
       overstress passes with exit 0 and no warning.
     - high
     - Fixed (issue 5). Every DAC MOS is sg13_hv_nmos or sg13_hv_pmos, and
       cornerMOShv.lib is loaded beside cornerMOSlv.lib at each corner.
     - Study docs/studies/lv_switch_overstress.sp. The dac bench prints the
       largest abs(VGS), abs(VGD) and abs(VDS) over the 16 codes, 1.8 V each at
       typ, fast and slow.
   * - C2
     - Parallel emitter wires counted as L/n. Two 1 mm wires have
       M = 0.419 nH at 100 um pitch, and three give 0.586 nH against
       L/3 = 0.333 nH.
     - high
     - Fixed in ``sura size`` (issue 4). L_E comes from wire count, length and
       pitch through sura::bondwire, and the pitch is written to lna.toml.
     - ``cargo test --release --locked bondwire``
   * - R1
     - M at 1.4 GHz falls at every code step at all seven corners, so a trim
       that ranks codes by it stops at an eligibility edge. At cold_slow it
       picks 15 and trim_inside fails, and at the other six it passes while
       saturated.
     - high
     - Open, carried by issue 15 (``sura trim``).
     - None until issue 15.
   * - R2
     - A code trimmed at one temperature and held at another breaks idd and
       VCE (tt trimmed at 27 C to code 14, then run at 85 C, gives idd 8.02 mA
       and Q2 VCE 0.186 V).
     - high
     - Open, carried by issue 15.
     - Rows idd_held, vce_min_held and vce_max_held are in the specification
       and pending until issue 15.
   * - R3
     - Q2's VCE falls under 0.4 V at the hot crossing corners.
     - high
     - Open, see row P7.
     - See row P7.
   * - R4
     - The match, not the transistor, sets the noise. The best variant that
       held every row reached 1.22 dB at slow.
     - medium
     - Open, carried by issue 16.
     - None until issue 16.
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
       search of issue 15.
     - ``cargo test --release --locked --test net the_benches_print``, dc at
       codes 5 and 10 and sp at code 3. Before the fix dc read 8 at code 5.
   * - P7
     - At code 8 on the schematic, Q2's VCE is 0.235 V at hot_mixed and
       0.328 V at hot_fast, against the 0.4 V row. Q1's VCE is 0.423 V at
       cold_slow and 0.418 V at cold_mixed, just above it.
     - high
     - Open. The four corners and the held-code rows are in the
       specification, and the headroom is design work (the plan's build
       order, step 4). Pending row ``lna:spec:vce_min*``.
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
       3.5 mA a stripe, SG13G2 Process Specification, section 3.1).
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

Proofs of the built parts
-------------------------

The specification names a proof for each built part of SURA and the core.
Each proof below has its case and the run that covers it. The planted faults
are patches in tests/cases/faults/, applied by signoff to a copy of the tree.
Two of them are not caught by the row they are held against, and both stay in
signoff/pending with their figures.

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
       from the notes' formula, and Fmin, Rn and Zopt from the closed forms
       of "Two-port Noise Parameters", section Minimum Noise Figure.
     - ``cargo test --release --locked --test two_port_cases``. The fit
       holds Fmin - 1, Rn and Zopt within 1e-6 relative (largest error
       5.8e-15). Fmin 0.630, 0.667 and 0.382 dB, Zopt 200, 187.6 + j69.3 and
       69.5 + j132.9 ohm. A flipped Bopt moves Zopt by 0.69 and 1.77 of its
       magnitude in the correlated cases.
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
       first gives the lower total. B first gives 2.0113 dB against
       2.0344 dB, so ordering by F loses. Equal stages give 1.2657 dB in
       either order.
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
     - spec:s11 fails, -6.64 dB at slow (signoff, faults). Held against
       spec:nf (halve_units_nf) it is not caught: 1.689 dB at slow against
       1.8 dB. Pending row ``lna:faults:halve_units_nf``.
   * - shrink_cascode
     - Q2 drawn as one npn13G2 unit of Nx = 10 instead of the array.
     - Not caught by spec:s21, 15.63 dB at slow against 15 dB. Pending row
       ``lna:faults:shrink_cascode``. Held against spec:k
       (shrink_cascode_k) it is caught, K 0.743 at slow.
   * - double_mirror_ratio
     - Qref drawn with ref_nx / 2 stripes, so the mirror ratio doubles.
     - spec:idd fails, 10.81 mA at fast (signoff, faults).

Second review, case notes
-------------------------

C1, trim DAC switches on thin oxide at 1.8 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan switched the DAC legs with sg13_lv_nmos and sg13_lv_pmos from 1.8 V
logic, and a held code puts 1.8 V on a gate. The SG13G2 Process Specification
(Rev. 1.2, sections 2.1 and 2.2) rates these devices at VGS <= 1.65 V.

The study docs/studies/lv_switch_overstress.sp (mos_tt, 27 C, ngspice 45) holds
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
lna_core netlist of issue 5, and both signoff's bench decks and SURA's runner
load the hv library. The dac bench reads 1.8 V for each of abs(VGS), abs(VGD)
and abs(VDS) at typ, fast and slow, as recorded in "lna_core: the netlist, its
bias and its trim", section Thick-oxide switches.

Note that the hv card sets VDB_MAX = VSB_MAX = 1.6 V, below its own 3.3 V
rating, so with SWSOA = 1 it flags an hv drain at 1.8 V as well. A DAC bench
that turns SWSOA on must read that flag against the process specification,
not the card.

C2, parallel emitter bond wires without mutual inductance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan counted n parallel emitter wires as L/n, but parallel wires couple.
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
For the first cut at the least-M size, ``sura size`` (issue 4) realises
L_E = 0.285 nH as 4 wires of 0.63 mm at 100 um pitch, 0.286 nH with mutual
inductance, and writes count, length and pitch into lna.toml ("Sizing: Nx, m
and bias", section First-cut L_E and LB). The committed design sets 4 wires of
0.644 mm at 100 um pitch, 0.294 nH, which would read 0.161 nH as L/n. Every
bench carries these wires coupled through the K elements of sura::bondwire's
inductance matrix ("The LNA on the schematic", section The application
circuit).
