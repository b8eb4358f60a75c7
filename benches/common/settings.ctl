*ng_script
* Conversion timing of the benches and the trim rule's constants, as in the datasheet.
* Conversion k (from 0) starts tracking at t_first + k t_conv; inputs and trim pins
* move 2 ns before that, when the last decision of conversion k - 1 is made.

let t_first = 22.5e-9
let t_conv = 100e-9
let t_move = 2e-9

* predicted code, and the target reading: 4 times the designed ratio of the
* chord gains over +-100 mV and +-50 mV
let trim_center = 8
let chord_ratio = 0.993
let trim_target = 4*chord_ratio
