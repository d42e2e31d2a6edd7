* una-sram pattern bench: the specification's checkerboard and its inverse on every word, with a
* second read pass [R8], 80 cycles at 200 kHz, from the inverse of the first write.
* Figures (printed by python3 -m una pattern): bit_errors, read_access_us, write_time_us, avg_power_uw.
* Benches that write run through una/ [R7]: python3 -m una pattern searches the trim code on the reduced
* deck (benches/trim_search.sp) at 27 C and 0.5 V for the point's process and sample, then runs this
* deck with that code held, its stimulus, start state (.ic on every cell, checked) and measures
* written for the point by una/ (una.pattern, una.benches), and prints trim_code.
.param trim_code=4
.include macro.inc
