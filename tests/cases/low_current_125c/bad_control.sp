* Deck with a deliberate bad control line: alter without a value
R1 a 0 1k
I1 0 a 1m
.control
op
alter r1 resistance=
wrdata bad_control_out.txt v(a)
.endc
.end
