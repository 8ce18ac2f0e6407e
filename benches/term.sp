* term bench: differential DC resistance at the pads

.include ../blocks/term.sp

* common mode and test current
vcm   vcm   0  dc 1.2
itest rxn   rxp dc 1m
xterm rxp rxn vcm 0 term

.control
op
let diff_ohm = (v(rxp) - v(rxn)) / 1m
echo "diff_ohm = $&diff_ohm"

* CPU of this run, summed by CI
shell sh $ROOT/tools/cpu_minutes.sh $$
.endc

.end
