*ng_script
* Ramps source $pin from pin_from to pin_to in t_edge, starting at pin_at, which
* must not lie before the current time point.
* ngspice drops an alter of @$pin[pwl] without a word, so the braces are needed.

let pin_end = pin_at + t_edge
alter @{$pin}[pwl] = [ 0 $&pin_from $&pin_at $&pin_from $&pin_end $&pin_to ]
