* run at ss, 1.62 V, 125 C, res high, cap high
* ------------------------------------------------------------------------------
* setup_hold_run.sp   stand-in run of a timing bench for the search tests
* ------------------------------------------------------------------------------
.temp 125
.param vdd=1.62
.include cells.spice
.param offset = 1.000
* The run fails below a boundary of 0.305 ns with four wrong bits, and
* reports the offset that it was given.

VOFFSET applied 0 {offset}
ROFFSET applied 0 1k
VBOUND  bound   0 {offset < 0.305 ? 4 : 0}
RBOUND  bound   0 1k

.control
op
let errors    = v(bound)
let checked   = 16
let offset_ns = v(applied)
print errors checked offset_ns
.endc

.end
