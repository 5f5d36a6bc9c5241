* ==============================================================================
* replica.sp  schematic amplifier in auto-zero, for device figures
* ==============================================================================
* The extracted core has no device names, so the saturation voltages and the
* gm of M1 to M4 are read from this schematic copy of colamp. It sits in
* auto-zero at the core's vbn and vcn, copied through unit-gain sources so it
* loads nothing. M1 to M4 carry the same current in every phase, so their
* saturation voltages hold for the amplify phase too.
.include ip/colamp.sp

.subckt replica vbn vcn vdda vss
xamp vss aout aout x vbn_copy vcn_copy vdda vss vss vdda vdda vss colamp
ebn  vbn_copy vss vbn vss 1
ecn  vcn_copy vss vcn vss 1
.ends replica
