* written by hand: an include of a file that does not exist (log: missing_include.log)
.include "nokit_models.spice"
v1 in 0 0.5
r1 in 0 1k
.tran 10n 1u
.end
