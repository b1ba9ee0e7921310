* Mid rail of the half-swing clock driver from power-up, at the rated load
* 16 flip-flops and 100 fF of wire on every clock line, with the 23 slices
* that rule 2 asks for this load
.param flops=16 slices=23 wire=100f
.include midrail.inc
.end
