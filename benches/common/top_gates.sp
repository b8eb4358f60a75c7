* GRISA top with the synthesised sequencer as kit cells
.include blocks/grisa_analog.sp
.include blocks/grisa.sp
