* ==============================================================================
* hv_core.spice  Rectifier core with estimated wiring
* ==============================================================================

.subckt hv_core VP VN VOUT VDDC VSS T1_4 T1_3 T1_2 T1_1 T1_0 T2_4 T2_3 T2_2 T2_1 T2_0
+ TM DEC1 DEC2

* Upper half
Xpair  VP VN vout_pair hv_pair

* Active diodes
Xmn1   VP GN1 source1 VSS hv_nsw
Xmn2   VN GN2 source2 VSS hv_nsw

* Comparators, reference wired Kelvin to their own switch's source
Xcmp1  VDDC VSS sense1 ref1 GN1 DEC1 TM T1_4 T1_3 T1_2 T1_1 T1_0 hv_cmp
Xcmp2  VDDC VSS sense2 ref2 GN2 DEC2 TM T2_4 T2_3 T2_2 T2_1 T2_0 hv_cmp

* Wiring estimates
Xwires VP VN VOUT vout_pair VSS source1 source2 GN1 GN2 sense1 sense2 ref1 ref2 hv_wires

.ends hv_core

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* These are estimates until hv_core is drawn and extracted, and go with the
* layout. Plain R and C stand for wiring here, as an extraction writes it.

.subckt hv_wires VP VN VOUT VOUT_PAIR VSS SOURCE1 SOURCE2 GN1 GN2 SENSE1 SENSE2 REF1 REF2

* Power routes: about 60 squares of met3 each
Rvout     VOUT      VOUT_PAIR  1.0
Rvss1     SOURCE1   VSS        1.0
Rvss2     SOURCE2   VSS        1.0

* Bridge nodes: 400 um by 4 um met2 routes to both switches and the pair
Cvp       VP        VSS        100f
Cvn       VN        VSS        100f

* Output: route and the pair's n-well to substrate, about 3000 um2
Cvout     VOUT_PAIR VSS        500f

* Switch gates: 50 um of met1 from each comparator
Cgn1      GN1       VSS        10f
Cgn2      GN2       VSS        10f

* Sense and reference routes: 100 um of minimum met1 each
Rsense1   VP        SENSE1     90
Rsense2   VN        SENSE2     90
Rref1     SOURCE1   REF1       90
Rref2     SOURCE2   REF2       90
Csense1   SENSE1    VSS        10f
Csense2   SENSE2    VSS        10f
Cref1     REF1      VSS        10f
Cref2     REF2      VSS        10f

.ends hv_wires
