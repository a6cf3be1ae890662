* otter-fuse decision step: cubes of the sense core's decision that the step control can see
* The kit's charge tolerance (chgtol, 1e-14 C) is more than the whole charge of a sense-core node
* of a few fF, so the truncation error never bounds the step on the StrongARM's outputs or on the
* SR latch, and the step grows by twice a point through their common-mode rise. Once it nears
* twice the time constant of a regenerating loop, the implicit step's Jacobian goes singular,
* Newton fails, and every retry at an eighth of the step starts from the failed iterate, down to
* the least step. Copies of the outputs' split and of the latch's q - qb on 10 pF hold charges
* that the truncation error does see. Each is the cube of its difference, which regenerates
* three times as fast as the difference itself, so the step stays near a third of what a plain
* copy allows while the outputs split or the latch flips, wherever in time the decision falls.
* Under 0.1 V a cube's charge is below the tolerance and bounds nothing. Each difference is
* clamped to 2 V before it is cubed, because an operating point's first Newton iterates can
* throw the core's nodes to 1e53 V, where the cube's derivative overflows and voids the run. The
* copies draw no current from the core; q and qb are the latch's nodes as the extraction names them.
.subckt decision_step outp outn q qb
.func cube(x) {min(max(x, -2), 2) * min(max(x, -2), 2) * min(max(x, -2), 2)}
bsplit split 0 v = cube(v(outp) - v(outn))
csplit split 0 10p
blatch latch 0 v = cube(v(q) - v(qb))
clatch latch 0 10p
.ends decision_step
