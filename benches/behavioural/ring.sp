* ring stand-in: phase-domain oscillator with common-mode tail injection
.subckt ring VDD VSS INJ VBN VBN3 VBP3 IDAC B0 B1 B2 B3 B4 P1 N1 P2 N2 P3 N3
+ fcarrier=6.4e9 fmid=6.4e9 phase0=0 bandratio=1.04 dacspan=0.085 idacfull=51.15u
+ kinj=2.9e10 vcm=0.5 vswing=0.15 tsettle=50p

* The phase is kept relative to a carrier at fcarrier, so the integrated node
* stays within a few radians while the ring runs near N x REF. Far from the
* carrier the node grows without bound and the solver's relative tolerance
* starts to cost phase accuracy.

* stage-3 tail, sunk by the DAC
Vtail IDAC VSS 0.2

* Free-running frequency as an offset from the carrier, band 0 fastest. The
* ring runs at the carrier until tsettle, because the logic's outputs are low
* until d_cosim's delay has passed and would otherwise move the start phase.
Bband band VSS V=(v(B0)+2*v(B1)+4*v(B2)+8*v(B3)+16*v(B4))/v(VDD,VSS)
Boffset offset VSS V=(fmid/fcarrier)*pow(bandratio,16-v(band))
+ *(1+dacspan*(-i(Vtail)/idacfull-0.5))-1

* The injection term uses the phase held from before the pulse. Within the
* pulse the ring's own phase still moves, and pulling on that would skew the
* phase-transfer curve. The result is a sine of the phase at the pulse's
* centre, stable at 0 and pi, with beta = 2 kinj sin(w tau)/w.
Bhold VSS hold I=(1-v(INJ,VSS)/v(VDD,VSS))*(v(phase)-v(hold))
Chold hold VSS 3p
Bphase VSS phase I=1p*(u(time-tsettle)*2*pi*fcarrier*v(offset)
+ -kinj*v(INJ,VSS)/v(VDD,VSS)*sin(2*(2*pi*fcarrier*time+phase0+v(hold))))
Cphase phase VSS 1p

* taps: P1 rises at 0, N2 at T/6, P3 at 2T/6, N1 at 3T/6, P2 at 4T/6, N3 at 5T/6
Bp1 P1 VSS V=vcm+vswing*sin(2*pi*fcarrier*time+phase0+v(phase))
Bn1 N1 VSS V=vcm-vswing*sin(2*pi*fcarrier*time+phase0+v(phase))
Bp2 P2 VSS V=vcm+vswing*sin(2*pi*fcarrier*time+phase0+v(phase)-4*pi/3)
Bn2 N2 VSS V=vcm-vswing*sin(2*pi*fcarrier*time+phase0+v(phase)-4*pi/3)
Bp3 P3 VSS V=vcm+vswing*sin(2*pi*fcarrier*time+phase0+v(phase)-2*pi/3)
Bn3 N3 VSS V=vcm-vswing*sin(2*pi*fcarrier*time+phase0+v(phase)-2*pi/3)
.ends ring
