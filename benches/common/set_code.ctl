*ng_script
* Moves the trim pins from code dly_now to code dly_value at pin_at.

let old_code = dly_now
let new_code = dly_value

set pin = vdly0
let pin_from = vdd_level*(old_code - 2*floor(old_code/2))
let pin_to = vdd_level*(new_code - 2*floor(new_code/2))
source benches/common/move_pin.ctl

set pin = vdly1
let pin_from = vdd_level*(floor(old_code/2) - 2*floor(old_code/4))
let pin_to = vdd_level*(floor(new_code/2) - 2*floor(new_code/4))
source benches/common/move_pin.ctl

set pin = vdly2
let pin_from = vdd_level*(floor(old_code/4) - 2*floor(old_code/8))
let pin_to = vdd_level*(floor(new_code/4) - 2*floor(new_code/8))
source benches/common/move_pin.ctl

set pin = vdly3
let pin_from = vdd_level*(floor(old_code/8) - 2*floor(old_code/16))
let pin_to = vdd_level*(floor(new_code/8) - 2*floor(new_code/16))
source benches/common/move_pin.ctl

let dly_now = dly_value
