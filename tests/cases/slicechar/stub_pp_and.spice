* Stub partial-product cell for the slicechar tests: SO and CO are the full adder of P = AND(A, B),
* SI and CI, so that its supply and input energies and delays follow from its parts. Each input
* charges its own capacitor from VDD through a switch while it is high and empties it into VSS
* while it is low (10, 20, 30 and 40 fF for A, B, SI and CI), and has a pin of 3, 4, 5 and 6 fF that
* its source charges. SO and CO are pulled to their levels through 20 kohm up and 10 kohm down,
* into 5 fF of their own.
.model stub_switch sw vt={vdd/2} vh=0 ron=1 roff=1e12
.model stub_up sw vt={vdd/2} vh=0 ron=20k roff=1e12
.model stub_down sw vt={vdd/2} vh=0 ron=10k roff=1e12

.subckt adder_under_test A B SI CI SO CO VDD VSS
ban an VSS v = V(VDD,VSS) - V(A,VSS)
bbn bn VSS v = V(VDD,VSS) - V(B,VSS)
bsin sin VSS v = V(VDD,VSS) - V(SI,VSS)
bcin cin VSS v = V(VDD,VSS) - V(CI,VSS)
saup VDD na A VSS stub_switch
sadown na VSS an VSS stub_switch
ca na VSS 10f
sbup VDD nb B VSS stub_switch
sbdown nb VSS bn VSS stub_switch
cb nb VSS 20f
ssiup VDD nsi SI VSS stub_switch
ssidown nsi VSS sin VSS stub_switch
csi nsi VSS 30f
sciup VDD nci CI VSS stub_switch
scidown nci VSS cin VSS stub_switch
cci nci VSS 40f

* the outputs as multilinear functions of the inputs over VDD: P is multilinear in A and B, and
* the full adder of P, SI and CI is multilinear in them, so SO and CO are exact at the corners of
* the cube and linear along every edge, and cross VDD/2 with the input that changes
bp p VSS v = V(A,VSS)*V(B,VSS)/V(VDD,VSS)
bsum sum VSS v = V(VDD,VSS) * (V(p,VSS)/V(VDD,VSS) + V(SI,VSS)/V(VDD,VSS) + V(CI,VSS)/V(VDD,VSS)
+ - 2*(V(p,VSS)*V(SI,VSS) + V(SI,VSS)*V(CI,VSS) + V(p,VSS)*V(CI,VSS))/V(VDD,VSS)**2
+ + 4*V(p,VSS)*V(SI,VSS)*V(CI,VSS)/V(VDD,VSS)**3)
bcarry carry VSS v = V(VDD,VSS) * ((V(p,VSS)*V(SI,VSS) + V(SI,VSS)*V(CI,VSS) + V(p,VSS)*V(CI,VSS))/V(VDD,VSS)**2
+ - 2*V(p,VSS)*V(SI,VSS)*V(CI,VSS)/V(VDD,VSS)**3)
bsumn sumn VSS v = V(VDD,VSS) - V(sum,VSS)
bcarryn carryn VSS v = V(VDD,VSS) - V(carry,VSS)
ssup VDD SO sum VSS stub_up
ssdown SO VSS sumn VSS stub_down
cso SO VSS 5f
scoup VDD CO carry VSS stub_up
scodown CO VSS carryn VSS stub_down
cco CO VSS 5f

* the input pins
cpina A VSS 3f
cpinb B VSS 4f
cpinsi SI VSS 5f
cpinci CI VSS 6f
.ends adder_under_test
