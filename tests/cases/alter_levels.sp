* written by hand: an ideal 8-step divider swept with alterparam in one run, as a trim search's reduced deck prints its levels (log: alter_levels.log)
.param code=0
vdd vdd 0 0.5
rtop vdd mid 4.5k
rbot mid 0 {500 + 10*code}
.control
set num_threads=1
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  op
  let lvl = v(mid)
  echo "level_c$c = $&lvl"
end
.endc
.end
