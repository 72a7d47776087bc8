# Measurement cases

Each TOML file here describes one synthetic run folder for `tekwake.post`. The tests build the folder in a temporary directory (run.sp from `deck`, raw files from `[signal]`), run the post script on it and compare its figures with `[expect]`. No waveform is stored.

| Key | Meaning |
|---|---|
| bench | static, step, function or wake |
| deck | analysis line written into run.sp; without it no run.sp is written |
| corrupt, corrupt_file | truncate, garble the header of, or remove a raw file (default the bench's own) |
| reference_stop_ns | stop time of wake_ref.raw when it differs from the wake record |
| signal.stop_ns | end of a transient record |
| signal.span_mv, swap | full-scale differential span, and outp and outn exchanged |
| signal.last_code, missing_code, errors | sweep end, a code whose output repeats the one below, and [code, LSB] offsets |
| signal.tau_ns, tau_fall_ns, delay_ns | settling of rising and falling code changes after each update edge |
| signal.spike_mv | common-mode spike on both outputs after every clock edge, gone before the next reading |
| signal.kick_lsb, kick_word, kick_from_ns, kick_to_ns | differential kick after the update edge of one word |
| signal.clock_shift_ns | clock moved from its nominal edges |
| signal.lift | outp or outn lifted by mv from from_ns to to_ns after the update edge of word, one table each |
| signal.drop | vectors left out of the records, such as v(vdda) |
| signal.release_ns, current, wake_tau_ns, wake_tau_outp_ns, wake_tau_outn_ns | power-down release, restarted current fraction and recovery of each output |
| expect.NAME, tolerance | a printed figure and its absolute tolerance |
| expect.fails | text that the failure message must contain |

The ngspice_*.sp decks are small behavioural circuits that the tests run through ngspice to check the reader on files that ngspice itself writes.

`placement_garbled.txt` is an array placement file with one garbled line, which `scripts/placement.py` must refuse.

The `flow_*` files are excerpts of the decoder flow's figure report, router metrics and KLayout report database, which `tests/test_flow.py` reads through `tekwake.flow`.

`leaves/CELL.spice` are the netlists that `make netlists` writes for each leaf, which `tests/test_leaves.py` compares with a fresh xschem run. `leaves/checks/` holds altered copies that the comparison must catch.
