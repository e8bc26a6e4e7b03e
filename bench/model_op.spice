* Operating-point aids shared by the model's block decks (bench/model_*.sp)

* start the operating point near the running core
* Start vbp near its running level too. At ss_cold the mixer deck's .op otherwise found a second
* solution with vbp at 0 V and the IF at 35 mV, in which the bleeds draw 16 mA.
.nodeset v(xdut.xbias.vn)=0.31 v(xdut.xbias.vp)=0.73 v(xdut.vcas)=1.0 v(xdut.ib)=0.57
+ v(xdut.vbp_i)=0.45 v(xdut.vbp_q)=0.45

* 1 pS from every node to ground (1e12 ohm, some 7e6 times the 130 kOhm sense chains of the common-mode loops).
* At ss_cold the first Newton steps of .op met a singular matrix in those chains and ended on
* gmin stepping, after which the switching run stopped on a timestep too small at its first step.
.option rshunt=1e12
