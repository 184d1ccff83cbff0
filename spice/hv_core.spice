* ==============================================================================
* hv_core.spice  Rectifier core: pair, switches and comparators
* ==============================================================================

.subckt hv_core VP VN VOUT VDDC VSS T1_4 T1_3 T1_2 T1_1 T1_0 T2_4 T2_3 T2_2 T2_1 T2_0
+ TM DEC1 DEC2

* Upper half
Xpair  VP VN VOUT hv_pair

* Active diodes
Xmn1   VP GN1 VSS VSS hv_nsw
Xmn2   VN GN2 VSS VSS hv_nsw

* Comparators. SENSE is tapped at the switch drain and REF, Kelvin, at the
* switch source in the layout, so both are the switch's own nets here.
Xcmp1  VDDC VSS VP VSS GN1 DEC1 TM T1_4 T1_3 T1_2 T1_1 T1_0 hv_cmp
Xcmp2  VDDC VSS VN VSS GN2 DEC2 TM T2_4 T2_3 T2_2 T2_1 T2_0 hv_cmp

.ends hv_core
