# Design review: the project's table

The findings of the design review of the plan (ledger-farad: design review, findings DR-1 to
DR-15), each with the test or run that covers it here, or the part that will, and its state.
"cargo test" names a test of `make test`; "signoff" names an item of `signoff run
signoff/ledger-farad.toml`, which `.ci/run` runs whole.

| id | what the fix asks | covered by | state |
|---|---|---|---|
| DR-1 | consumers read merged libraries built from rebuilt cells, else committed ones | `make merge` (`commands::merge::run`); signoff's corner `lib`, the benches, `sta/`, `synth/` read only `build/lib/tt/ledger_farad_<fl>_tt.lib`; fault `ff_written_as_pf` (build `make sample`) is caught by signoff `arcs` | built |
| DR-2 | `alterparam` + `reset` only; echoed inputs and last time point checked; failing log lines; an aborting deck is rejected and not cached; two bisections in one deck | decks/*.sp; cargo test `measure::tests::echo_and_last_time_limits`, `measure::tests::log_rules`; tests/pool_cache.rs (aborting deck, not cached); tests/method3.rs (two slews in one deck return both plain capacitors) | built |
| DR-3 | written rise/fall from method 3 of the heaviest sensitizing state; ranges over every state; unseen_cap and unseen_range rows. Revised rule: at each grid point E(p) is the heaviest sensitizing state's value, and the written value is the c that minimises the worst of abs(c - E(p)) / max(5 % of E(p), 0.05 fF) over the grid; each record keeps E and the worst grid ratio | `build::minimax`, `build::written`, `build::input_pins`; cargo test `build::tests::minimax_extremes_both_orders_by_hand`, `minimax_single_point_and_limit`, `minimax_bad_input_fails`, `heaviest_state_per_point_both_orders_and_range_over_all_states`, `input_pin_takes_each_edge_from_its_own_rows`; signoff spec rows unseen_cap, unseen_range, range_ends | built; the swap fault stands on signoff/pending (no written XNOR2xp5 pin differs beyond tolerance) |
| DR-4 | one `[[rebuilt]]` entry per sample cell | signoff/ledger-farad.toml, signoff `rebuilt` (6 items) | built |
| DR-5 | every spec row `corners = ["tt"]` with its reason; benches fail without `build/lib/$SIGNOFF_CORNER/` | signoff/ledger-farad.toml; `bench::env::lib_dir`, which every bench reads its libraries through | built |
| DR-6 | held states clamp every non-supply node of the devices the pin gates | `methods::held::held_nodes` (the outputs, then every drain and source of the devices `netlist::gated_by` finds, supplies and ports left out), `held::exposed` (the cell's subcircuit with those nodes as ports), `held::levels` (each node's level before either edge, decks/levels.sp); cargo test `held::tests::held_nodes_are_outputs_then_inner_drains_and_sources`, `exposed_adds_ports_to_the_cell_only`, `exposed_refuses_unknown_nodes_and_ports`; `make check-methods`: the Miller fixture (switching 2C, held C, Miller C), BUFx8's Miller part above zero in R, L and SL, and an INV -> INV pair against the lone inverter (within 0.14 %, switching and held) | built; the pair held at Y alone misses its expected value and stands on signoff/pending |
| DR-7 | no fault rebuilds a whole cell; budget table per CI stage, measured | README budget table; the pF fault rebuilds the six sample cells (`make sample`); the doubled-L fault runs `make check-netlist` only | built |
| DR-8 | edge-asymmetric fixture; rise and fall named at the pin | method 3: tests/method3.rs (rise above fall by at least C2/2); method 2: `make check-methods` check `method 2 edges` and tests/methods_charge.rs (rise C1 + 2 C2, fall C1 + C2, within 2 %) | built |
| DR-9 | slowest state recorded; chain ties each stage to it; load axis from 0.25 fF | `build::pin_tables` records `slowest` in lib/tt/cells/*.json; `tables::load_axis`, cargo test `tables::tests::axes`; the chain bench ties NAND2xp33 B to 1 in OpenSTA and SPICE | built for the cells built |
| DR-10 | bracket [0, 8 fF] checked at its upper end; no method 2 in a method 3 deck. Since the second round: the driver's delay into a ladder of capacitors sampled once per flavour, slew and edge, inverted by a monotone cubic, confirmed by a run, mended by secant steps | `methods::delay_match::invert` (curve deck per slew and edge on the driver-only netlist, shared by every cell); cargo test `delay_match::tests::curve_*`, `secant_steps_both_orders`, `settles_just_inside_the_tolerance`; tests/method3.rs `invert_matches_bisection` (within 0.001 fF of a 15-halving `bisect` on eight targets, R and SL, both edges, 5 and 320 ps) and `bracket_ends_and_resolution` (8.5 fF fails naming the upper end) | built |
| DR-11 | INVx1 in the library | cells.toml; `synth/map.ys`; spec row map_foreign_cells, which maps on every flavour whose library holds three cell kinds or more (R and L) | built; INVx1_SL is left out (signoff/pending), and the SL library holds NAND2xp33 and BUFx8 alone, so SL is not mapped |
| DR-12 | rewrite check in every build and `make check-netlist` | `netlist::check` (src/netlist/check.rs, its own tokenizer, apart from the rewriter), called by `netlist::extract`; fault `doubled_l_aoi221` (command `make check-netlist`); release fault `doubled_l_aoi221_end_to_end` (build `make caps CELLS=AOI221xp5 FLAVOUR=R`, pin capacitances only, caught by spec unseen_cap: 1.46 in the release run of 2026-12-20 05:13 UTC) | built |
| DR-13 | slots machine-wide by flock; run folders per process; cache key from included files' bytes | `pool.rs` (workers on a rayon thread pool of `--jobs` threads, one ngspice run a thread, a run folder per deck removed when its run ends well), `cache.rs`; tests/pool_cache.rs (changed model byte misses, same model at another path hits, `two_pools_contend_for_one_slot`, `good_runs_leave_no_run_folder`, `a_failed_run_keeps_its_folder`); a pool that waits names the slot's holder once (cargo test `pool::tests::wait_line_names_the_holder`, `a_waiting_pool_names_the_holder_and_then_holds`); the next run clears run folders of ended processes (`pool::tests::stale_run_folders_of_ended_processes_are_cleared`, `run_folder_names`); SIGINT ends a run with status 130 and a line on stderr (`signals.rs`; tests/interrupt.rs `an_interrupted_run_says_so_and_the_next_clears_its_folders`) | built |
| DR-14 | one run per (pin, state, edge) for every output; per-slew time step calibrated; held runs once per slew | `sim::arc_deck` measures every output of a case; `make calibrate` writes decks/steps.toml (0.3 % against a 0.1 ps run); method 2's held runs are one transient per slew and edge, with no output load | built |
| DR-15 | C(V) curves to build/report/cv/, never committed | `methods::pins::pin_methods` writes each curve to build/report/cv/ through `methods::ac::write_csv`; the records keep the swing average, the extremes and the bias of the greatest | built |

## Second review of the plan (issue 4)

Three cases found by reading the plan; each was run where a part exists.

1. FAx1's SN tables were planned against SN's own load, with CON loaded alike. In the kit's FAx1,
   CON gates the SN network, so a heavy load on CON delays SN; a table indexed by SN's load alone
   is then too fast. FAx1 is not built: its row on signoff/pending carries the rule that SN's
   tables must be measured with CON's load swept separately, and written against both loads only
   if OpenSTA uses that axis, else left out with the measured error.
2. Method 3 matches the delay to the 50 % point. The charge of the 10-90 % swing is larger, so a
   driver with many such pins gets too short a transition in OpenSTA. The chain bench measures
   OpenSTA against SPICE with INVx1_R driving 16 INVx1_R pins (stretch rows fanout_transition and
   fanout_receiver, gating nothing): the driver's transition is 30.3 % (rising input) and 28.7 %
   (falling) short, the receivers' delay 11.9 % and 16.5 % short, the driver's delay within 0.6 %
   (signoff run --only spec, 2026-12-19 21:25 UTC). In one-off SPICE and OpenSTA runs of this
   issue, outside the bench, a plain capacitor of 0.65 to 0.67 fF a pin reproduced the transition,
   and the shipped 0.620 fF put the driver's delay about 25 % high: no single pin capacitance
   serves both, so the case stays open on signoff/pending.
3. unseen_range counted only values outside the written range, so a range written too wide passed.
   Fixed by the spec row range_ends: every written range end against the extreme of method 3 over
   the written grid and every state, re-measured by the bench on $SIGNOFF_NETLIST, within
   max(5 %, 0.05 fF).

## Second round (ledger-farad: design review, second round)

| id | what the fix asks | covered by | state |
|---|---|---|---|
| DR-16 | kit_median and the chain never decide which cell is left out | cells.toml `[[left_out]]` holds the five cells that miss unseen_cap, each with its error from the unseen bench with all eighteen characterised cells merged (signoff run --only spec, 2026-12-20 04:48 UTC); kit_median is a spec row over the written pins | built |
| DR-17 | range_ends proves each range end; the chain also times min paths, which OpenSTA loads with the range's lower end, within 10 % | spec rows range_ends and chain_min (figure `chain_min_worst_pct`); cargo test `bench::chain::tests::opensta_min_path_takes_the_range_lower_end` (on a library whose range ends lie far from the nominal, the min path's stage delay is the table at the lower end, the max path's at the upper end) | built |
| DR-18 | `make merge` writes every cell's Liberty from its record through the current writer, without simulation; the end-to-end doubled-L fault follows the swap fault's pending rule | `commands::merge::run`, `build::model_of`, `build::read_record`; cargo test `build::tests::model_from_record`, `record_missing_or_garbled_fails`, `record_json_puts_number_lists_on_one_line_and_reads_back`; AOI221xp5_R is written, so the end-to-end fault runs with `--release` | built; the swap fault stands on signoff/pending |
| DR-19 | the bench cache is keyed by content and shared with the clean run; a deck count times seconds per deck kind is estimated before cells are added | the unseen and chain benches use the project's cache (`build/cache`), with the files the signoff header includes hashed into the key; the estimate and the measured minutes stand in the README's budget table | built |
| DR-20 | a built record is taken only when it was built from the current inputs: a manifest keyed by the cache keys of every deck that made it, with the written-value rule and the writer stamped in each record; a figure may move only where a named bug explains it | `lib` writes `<cell>.manifest.json` beside each built record (the input hashes, the slots of the run and the cache key of every deck); `make merge` takes the built record only when every input hash is current and the cell made again from the cache alone, with a pool that refuses to run a deck (`Pool::replaying`), gives the same deck keys and the same record; it says for each cell which record it took and why; a record of another rule fails. Cargo test `records::tests::current_manifest_is_taken`, `changed_input_makes_the_built_record_stale`, `missing_or_garbled_manifest_is_never_taken`, `committed_record_of_another_rule_fails`; tests/pool_cache.rs `a_replaying_pool_answers_hits_and_fails_on_a_miss`. The clean-clone CI run of 1eb081a (2026-12-20 08:47 to 09:16 UTC) printed the spec figures of the run of 4f97245 | built |

## Third round (ledger-farad: design review, third round)

| id | what the fix asks | covered by | state |
|---|---|---|---|
| DR-21 | no check of a bias point against its neighbours' trend, since the lobes of method 1 are real; a point is confirmed by a second solve from another start, a `.nodeset` from the neighbouring bias, within 1 mV at every node, the one named exception to the rule against running a deck again with other settings | `methods::ac::operating_points` (every node within the rails), `ac::start_nodes`, `ac::confirm_deck` (`decks/confirm.sp`) and `ac::check_confirmations`, run on every bias point of every curve by `ac::curves`; cargo test `ac::tests::operating_points_within_the_rails`, `confirming_solves_agree_within_a_millivolt`, `confirm_decks_start_from_the_neighbour`, `garbled_operating_points_fail`, `nand2_at_0_321875_v_fails_by_name`; tests/methods_ac.rs `nand2_case_bias_solves_and_is_confirmed`; README, Operating points of method 1 | built |
| DR-22 | a methods version in each record, which the merge refuses when it is another; methods 1 and 2 run again on all eighteen cells; both pending rows of `make check-methods` measured again | `methods::METHODS_VERSION` stamped as `methods_version` by `build::characterise`, refused by `records::take_record` for the merge and `make check-methods`; cargo test `records::tests::committed_record_of_another_rule_fails` (a record of methods-1), `build::tests::record_missing_or_garbled_fails` (a record with no stamp); `make lib JOBS=7` of 2026-12-20 18:17 UTC made all eighteen records again with methods-2; `make check-methods` reads every committed record through the merge's reader, and of its two pending rows the quasi-static one now passes at 1.94 % and the inverter pair held at Y alone at 0.02 %, so both left signoff/pending | built |
| DR-23 | the merge refuses a committed record whose stored written values differ from what the current rule gives from its method 3 rows, naming the cell, pin, edge and both values | `build::same_written`, called by `build::model_of` on every record the merge writes; cargo test `build::tests::an_edited_record_is_refused_by_cell_pin_edge_and_both_values` (a written value raised by 0.1 fF, a method 3 row raised by 0.1 fF where it sets the fit, one lowered where it sets the least, a row of a state that does not sensitize, which sets the range alone, the range, the worst ratio and its point, the heaviest states, a pin-edge missing or extra) and `build::tests::a_record_reads_back_to_the_last_bit` (records are read with serde_json's `float_roundtrip`; without it NAND2xp33_R's value 0.24176718901845046 read one unit in the last place high, and the committed records could not pass the check) | built |
| DR-25 | the report's list of disagreements holds only methods that measure one quantity, method 1 unloaded against method 2 switching at the slowest slew and method 1 held against method 2 held there, beyond max(5 %, 0.05 fF), in every sensitizing state; method 3 is judged by the delay each value gives the flavour's INVx1, against max(5 %, 2 ps) | `report::study::disagreements` and `report::delays::cell_delays`, printed by `make report` under Misses; cargo test `report::study::tests::a_disagreement_just_past_the_band_on_either_side` (method 1 0.0501 fF above and below method 2, against a band of 0.05 fF, and 0.0499 fF on either side, held against held), `report::delays::tests::a_delay_error_just_past_the_band`, and tests/report_delays.rs `part_3_delays_at_nand2_pin_a_rise_agree_with_direct_decks` (part 3 at one point against decks written apart, within 0.5 %) | built |

## Methods 1 and 2 against decks written apart (third round)

Decks written apart from the project's code re-derived methods 1 and 2 on MAJIxp5_R B, XNOR2xp5_R B
and NAND2xp33_R A, and disagreed with the records in three places.

| part | what the fix asks | covered by | state |
|---|---|---|---|
| 1. narrow lobes of method 1 | refine by the integral: split an interval while its trapezoid and midpoint estimates differ by more than 0.05 % of the swing average, down to 10 uV, up to a count a curve; an unresolved curve is a listed miss with its last two averages | `methods::ac::Refiner` (`SPLIT_SHARE`, `LEAST_SPACING_V`, `MAX_POINTS` of 400); cargo test `ac::tests::a_narrow_lobe_of_known_area_integrates_within_a_tenth_of_a_percent`, `a_lobe_narrower_than_the_least_spacing_ends_unresolved`, `a_case_just_past_the_count_limit`, `the_split_share_is_exclusive`, `the_least_spacing_is_inclusive`, `the_room_goes_to_the_largest_difference_in_either_order`; `make check-methods` check cv resolved over every committed record; XNOR2xp5_R B (A = 1), outputs free, averages 0.7835 fF in its record, with a least C of -143.4 fF; unresolved free curves went from 51 of 105 to none of 105 (`make lib` of 2026-12-20 18:17 UTC) | built |
| 2. an operating point nobody else finds | find the bias and the cause of NAND2xp33_R A's least C of 0.034 fF; check every bias point's operating point | the bias was 0.321875 V, where dynamic gmin stepping returned nodes of up to 3.8e41 V with a 0 F capacitor on the unloaded output; the output now carries no element, the cv deck solves by source stepping, and DR-21's checks hold every point (README, Operating points of method 1 and Solver options) | built |
| 3. method 2's window | wait for the pin current to fall to its final value within a share of its peak, and take the final DC current off over the whole window | `methods::charge::integrate` (`CURRENT_SHARE` 0.1 %), `charge::RAMP_ROOM`; cargo test `charge::tests::the_final_dc_current_is_taken_off_the_whole_window`, `a_leaky_capacitor_gives_its_c_at_two_windows`, `the_current_share_is_exclusive`, `a_tail_of_the_pin_wiring_is_integrated`; `make check-methods` check method 2 leaky capacitor; held at 5 ps lies within 0.04 % of held at 320 ps on XNOR2xp5_R B and MAJIxp5_R B, and within 0.06 % on every pin-edge of the eighteen records (`make lib` of 2026-12-20 18:17 UTC); the falling edge's Miller part of XNOR2xp5 B with A = 1 is below zero at every slew (README, Method 2) | built |

## Findings after the reviews

| finding | what the fix asks | covered by | state |
|---|---|---|---|
| written capacitance below the grid's lightest load | the written value and the merge's admission hold over every slew and load of the tables | `delay_match::m3_loads`; `build::admit`, cargo test `admit_just_past_the_limit_and_the_worst_pin_edge_both_orders`; the unseen bench's table corners | built |
| chain figures at a fan-out of 1 only, and Yosys's default script on SL | the README says both | README, Benches and Results; Yosys 0.69 with the default and the classic script on SL's NAND2xp33, AOI221xp5 and BUFx8 | written |
| timing arcs of the slowest side state alone | one timing group per sensitizing state with its when, sdf_cond and tables; side-state chains timed at fan-out 1 | `build::timings_of`, `cells::condition`; chain bench rows chain_side, chain_side_min | built |
| a written library of two kinds not mapped | map every written library; fewer than three kinds through Yosys's NAND mapping | `map::map_flows`, `synth/map-nand.ys`, `synth/nand-cells.v`; row map_unmapped | built |
| OpenSTA 3.1.0 merges the slews of `when`-false arcs on min paths | disable every edge the constants disable; time each state before BUFx8, and a chain through every written kind | `sta/chain.tcl`; rows chain_side_min, chain_kinds, chain_kinds_min | built; AOI221xp5_R left out on chain_kinds_min |
| chain figures for a 20 ps ramp only, and case analysis alone in OpenSTA 3.1.0 | the README says both | README, Timing arcs and Results; the chain bench at 5 ps and without the disables, local runs | written |
