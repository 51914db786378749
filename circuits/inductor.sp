* Lumped inductor, outside the drawn core

* The series resistance is the winding loss at f0, so Q is q at f0 and rises with frequency.
.subckt inductor a b l=1n q=10 f0=2.44g
lwind a w {l}
rwind w b {6.283185307*f0*l/q}
.ends inductor
