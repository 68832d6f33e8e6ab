* Stub full adder for the characterisation tests: ideal switches and known capacitors, so that its
* delays, energies, pin capacitances and leakage follow from its parts.
* - Each input takes 2 fF of its own, and charges a capacitor from VDD through a switch while it is
*   high (X 10 fF, Y 20 fF, CI 40 fF), which it empties into VSS while it is low.
* - S and CO carry 5 fF each and are pulled to their full adder levels. CO is pulled through 10 kohm
*   up and 5 kohm down. S is pulled through 10 kohm each way, with a second 10 kohm path up while Y
*   is low and a second 10 kohm path down while Y is high. So S rises slowest with Y high and falls
*   slowest with Y low: the two edges of one arc are slowest in different side states.
* - 1.2 Gohm from VDD to VSS leaks 1 nA at 1.2 V in every state.
.model stub_switch sw vt={vdd/2} vh=0 ron=1 roff=1e12
.model stub_pull sw vt={vdd/2} vh=0 ron=10k roff=1e12
.model stub_down sw vt={vdd/2} vh=0 ron=5k roff=1e12

.subckt stub_states X Y CI S CO VDD VSS
cxin X VSS 2f
cyin Y VSS 2f
cciin CI VSS 2f
rleak VDD VSS 1.2g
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
* the second paths of S: up with sum high and Y low, down with sum low and Y high
bupy upy VSS v = V(sum,VSS) * (1 - V(Y,VSS)/V(VDD,VSS))
bdowny downy VSS v = V(sumn,VSS) * V(Y,VSS)/V(VDD,VSS)
ssup VDD S sum VSS stub_pull
ssupy VDD S upy VSS stub_pull
ssdown S VSS sumn VSS stub_pull
ssdowny S VSS downy VSS stub_pull
cs S VSS 5f
scoup VDD CO carry VSS stub_pull
scodown CO VSS carryn VSS stub_down
cco CO VSS 5f
.ends stub_states
