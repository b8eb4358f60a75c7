* GRISA top with the routed sequencer as kit cells
.include blocks/grisa_analog.sp
.include blocks/grisa.sp
