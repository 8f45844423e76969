sram16x16 macro bench refinement: the first 600 ns with the macro bench's solver options
.include benches/macro_body.spice

* the macro bench's options; a unit test holds the two decks equal
.option klu bypass=0
.tran 0.05n 600n 0 0.05n

.control
save v(rdy) v(xdut.wl0) v(xdut.we) v(xdut.sae) v(q0) v(q1) v(q2) v(q3)
+ v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
set wr_singlescale
set wr_vecnames
wrdata refine.txt v(rdy) v(xdut.wl0) v(xdut.we) v(xdut.sae) v(q0) v(q1) v(q2) v(q3)
+ v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
rusage time
quit
.endc
.end
