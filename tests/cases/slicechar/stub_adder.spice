* Stub adder for the slicechar tests: ideal switches and known capacitors, so that its supply energy
* and delays follow from its parts. Each input charges its own capacitor from VDD through a
* switch while it is high and empties it into VSS while it is low. S and CO are pulled to their
* full adder levels through 20 kohm up and 10 kohm down, into 5 fF of their own.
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

* the full adder's outputs as multilinear functions of the inputs over VDD: exact at the corners
* of the cube and linear along every edge, so they cross VDD/2 with the input that changes
bsum sum VSS v = V(VDD,VSS) * (V(X,VSS)/V(VDD,VSS) + V(Y,VSS)/V(VDD,VSS) + V(CI,VSS)/V(VDD,VSS)
+ - 2*(V(X,VSS)*V(Y,VSS) + V(Y,VSS)*V(CI,VSS) + V(X,VSS)*V(CI,VSS))/V(VDD,VSS)**2
+ + 4*V(X,VSS)*V(Y,VSS)*V(CI,VSS)/V(VDD,VSS)**3)
bcarry carry VSS v = V(VDD,VSS) * ((V(X,VSS)*V(Y,VSS) + V(Y,VSS)*V(CI,VSS) + V(X,VSS)*V(CI,VSS))/V(VDD,VSS)**2
+ - 2*V(X,VSS)*V(Y,VSS)*V(CI,VSS)/V(VDD,VSS)**3)
bsumn sumn VSS v = V(VDD,VSS) - V(sum,VSS)
bcarryn carryn VSS v = V(VDD,VSS) - V(carry,VSS)
ssup VDD S sum VSS stub_up
ssdown S VSS sumn VSS stub_down
cs S VSS 5f
scoup VDD CO carry VSS stub_up
scodown CO VSS carryn VSS stub_down
cco CO VSS 5f
.ends adder_under_test
