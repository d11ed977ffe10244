# maatilekit

maatilekit is a Tcl library of hand-drawn SKY130 leaf cells and Magic Tcl
procedures that tile them into small SRAM macros. The reference macro is
sram64x4, a 64-word by 4-bit synchronous SRAM for duty-cycled sensor nodes.
The datasheets and design notes are in `doc/`.

## Set-up

The tools are those of the `chip` machine: Magic, Netgen, ngspice, KLayout,
tclsh with tcllib, and the sky130A process kit under `$PDK_ROOT`. The project
also needs `signoff`, the sign-off command, on the PATH. Only a sign-off run
whose last line is `SIGNOFF PASS` is signed off.

Build every layout, netlist and view from source:

    make

Run the project's tests and the sign-off:

    make test

## Layout of the project

The folders are listed below.

| folder     | contents                                                          |
|------------|-------------------------------------------------------------------|
| lib/       | Tcl packages maatilekit (sizing reader, ngspice runs, the bisection and run decks of the searches, cycle timing, pattern rules) and maatilekit::layout (Magic drawing, leaf cells, tiler, the control and the macro top) |
| cells/     | hand-written leaf-cell schematics, the generated sizing files, the bit slice netlists typed out by cells/slice_netlist.tcl, and the array core and macro netlists typed out by cells/core_netlist.tcl with the core's decode check cells/core_check.tcl |
| sizing/    | bitcell square-law sizing, sense amplifier offset budget, write-driver write-time scripts, the word-line rise calculation, the stage delays of the read access (`make access-stages`), the search for the pattern bench's shortest cycle (sizing/min_cycle.tcl), the search for the edge spacing at the cycle flop's reset return (sizing/recovery_edge.tcl) and the input setup and hold searches (sizing/setup_hold.tcl) |
| benches/   | ngspice decks, one for each bench; slice.sp, decode.sp, access.sp, split.sp, pattern.sp, recovery.sp and the timing_*.sp decks are typed out by benches/slice_deck.tcl, benches/decode_deck.tcl, benches/access_deck.tcl (access.sp, and split.sp with `--split 1`), benches/pattern_deck.tcl, benches/recovery_deck.tcl and benches/timing_deck.tcl |
| checks/    | the project's own layout checks: guard rings of the sense amplifier (`make check-guard`) and the supplies of the tap strip (`make check-taps`) |
| signoff/   | sign-off configuration, the locked limits and the pending list    |
| tests/     | tcltest suites, with cases/, fixtures/ and faults/                 |
| doc/       | sizing note, design review table, datasheets, the CI timetable, and study scripts with their outputs (doc/studies/) |

The layout procedures are split from the ngspice helpers into two packages,
because the first runs only inside Magic while the tests and the sizing script
run in plain tclsh.

Open items of the specification are listed in `signoff/pending`, which CI
prints after every run.
