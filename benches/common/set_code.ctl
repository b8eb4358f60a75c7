*ng_script
* Drives the trim pins with dly_value through the sources vdly0 to vdly3.

let level = v(vddd)[0]*(floor(dly_value) - 2*floor(dly_value/2))
alter vdly0 dc = $&level
let level = v(vddd)[0]*(floor(dly_value/2) - 2*floor(dly_value/4))
alter vdly1 dc = $&level
let level = v(vddd)[0]*(floor(dly_value/4) - 2*floor(dly_value/8))
alter vdly2 dc = $&level
let level = v(vddd)[0]*(floor(dly_value/8) - 2*floor(dly_value/16))
alter vdly3 dc = $&level
