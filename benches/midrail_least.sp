* Mid rail of the half-swing clock driver from power-up, at the least load
* One flip-flop and 1 fF of wire on every clock line, with two slices
.param flops=1 slices=2 wire=1f
.include midrail.inc
.end
