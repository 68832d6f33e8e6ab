* Stub approximate mirror adder 2 for the slicechar tests: the stub full adder of stub_adder.spice
* with the outputs of AMA2 (CO = X, S = CI AND (NOT X OR Y)) in place of the exact ones, so that the
* walk's check of each adder's own function can be tried both ways.
.model stub_switch sw vt={vdd/2} vh=0 ron=1 roff=1e12
.model stub_up sw vt={vdd/2} vh=0 ron=20k roff=1e12
.model stub_down sw vt={vdd/2} vh=0 ron=10k roff=1e12

.subckt adder_under_test X Y CI S CO VDD VSS
bxn xn VSS v = V(VDD,VSS) - V(X,VSS)
byn yn VSS v = V(VDD,VSS) - V(Y,VSS)
bcin cin VSS v = V(VDD,VSS) - V(CI,VSS)
sxup VDD nx X VSS stub_switch
sxdown nx VSS xn VSS stub_switch
cx nx VSS 10f
syup VDD ny Y VSS stub_switch
sydown ny VSS yn VSS stub_switch
cy ny VSS 20f
sciup VDD nci CI VSS stub_switch
scidown nci VSS cin VSS stub_switch
cci nci VSS 40f

* the approximate mirror adder 2's outputs as multilinear functions of the inputs over VDD,
* S = CI AND (NOT X OR Y) and CO = X: exact at the corners of the cube and linear along every edge
bsum sum VSS v = V(CI,VSS) * (1 - V(X,VSS)/V(VDD,VSS) + V(X,VSS)*V(Y,VSS)/V(VDD,VSS)**2)
bcarry carry VSS v = V(X,VSS)
bsumn sumn VSS v = V(VDD,VSS) - V(sum,VSS)
bcarryn carryn VSS v = V(VDD,VSS) - V(carry,VSS)
ssup VDD S sum VSS stub_up
ssdown S VSS sumn VSS stub_down
cs S VSS 5f
scoup VDD CO carry VSS stub_up
scodown CO VSS carryn VSS stub_down
cco CO VSS 5f
.ends adder_under_test
