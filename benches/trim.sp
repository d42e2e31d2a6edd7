* una-sram trim bench: virGND and virVDD in writes with the held code (virgnd_mv, after the flip;
* virgnd_peak_mv; virvdd_droop_mv), at the untrimmed code 4 (virgnd_untrimmed_mv), and the settling of
* both levels for the first write after a stopped clock (settle_us) [R3, R5]. Writes: a lone 1 over
* zeros, 0xFFFF over an all-0 array (every virGND rail on hd_bias: issue 4, case 1), a lone 0 over ones
* and 0x0000 over ones [R1].
* Benches that write run through una/ [R7]: python3 -m una trim searches the trim code on the reduced
* deck (benches/trim_search.sp) at 27 C and 0.5 V for the point's process and sample, then runs this
* deck with that code held, its stimulus, start state (.ic on every cell, checked) and measures
* written for the point by una/ (una.pattern, una.benches), and prints trim_code.
.param trim_code=4
.include macro.inc
