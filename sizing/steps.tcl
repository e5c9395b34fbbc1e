# TDTB_1 sizing steps

# Starting sizes, W and L in um: the cell as first sized by nominal sweeps
# (device and fingers, where a candidate below may change them: the device
# of the specification's four, and the count of parallel lines each W wide)
start {
    XNI6 {0.42 0.15} XPI6 {1 0.15 device pfet_01v8_hvt} XNI7 {0.42 0.15} XPI7 {1 0.15 device pfet_01v8_hvt}
    XN1 {1 0.25 device nfet_01v8 fingers 1}
    XN2 {1 0.15 fingers 1}
    XNI8 {0.42 0.15 device nfet_01v8_lvt} XPI8 {0.42 0.15 device pfet_01v8_hvt} XNI9 {0.42 0.15} XPI9 {0.65 0.15}
    XNT2 {0.42 0.15 device nfet_01v8_lvt} XPT2 {0.42 0.15 device pfet_01v8}
    XP1 {1 0.15 fingers 1} XPI2 {1 0.15 fingers 1}
    XNI1 {0.42 0.15} XPI1 {0.65 0.15} XNT1 {0.42 0.15} XPT1 {0.42 0.15} XNI2 {0.42 0.15}
    XP3 {0.65 0.15} XP2 {0.65 0.15} XN4 {0.84 0.15} XN3 {0.84 0.15} XNRB {0.42 0.15} XPRB {0.65 0.15}
}

# The first aim's zoted__dly4 stages in CLKD's chain and fingers of I3
counts 8 9

# Groups in the order they are swept, each from its narrowest step.  A step
# is a factor on the starting widths, with an optional new L; devices already
# at the kit's least width start at 1.  P1 and I2's pull-up, its copy that
# times RP, stay at least as wide as the zoted__dly4 pull-ups, which track P1.
group pulse_generator {XPI6 XPI7} {0.42 0.65 1 1.5 2}
group n1 {XN1} {0.42 0.65 1 1.5 2 {2 0.35}}
group n2 {XN2} {0.42 0.65 1 1.5 2}
group keeper {XNI8 XPI8 XNI9 XPI9 XNT2 XPT2} {1 1.5 2}
group p1 {XP1 XPI2} {1 1.5 2}
group rp {XNI1 XPI1 XNT1 XPT1 XNI2 XP3 XP2 XN4 XN3 XNRB XPRB} {1 1.5 2}

# The first aim's choice (a step of each group), as the 1000-sample
# acceptance run at 5e3175f accepted it (the TDTB_1 sizing report); the
# second aim starts from it when run alone (tclsh sizing/sizing.tcl -window)
accepted {pulse_generator 1 n1 0 n2 0 keeper 0 p1 0 rp 0}

# Second aim (architecture, section 6, Window sizing): candidates for an
# earlier window, each a name, the zoted__dly4 stages of CLKD's chain, the
# fingers of I3 (RP's load) and sizes over the first aim's choice.  The
# sweep runs them fewest stages first and, among equal stages, fewest
# fingers (the shortest RP) first, and keeps the first that meets every
# row.  All share a P1 and a timing copy of four 2 um fingers, which cut
# the spread of K's reset and RP's end by about half against one 1 um
# device; N1 at its starting 1/0.25, since the narrow N1 of the first aim
# lost every error case of a screened sample against the wider P1's drain;
# and a pulse generator on pfet_01v8 pull-ups at a longer L, whose pulses on
# D's rise and fall end within about 0.7 us at tt 25 C, where the hvt
# pull-ups end them at 1.2 us, longer than two stages' t_d.
set common {XP1 {2 0.15 fingers 4} XPI2 {2 0.15 fingers 4} XN1 {1 0.25}
            XPI6 {0.42 0.24 device pfet_01v8} XPI7 {0.65 0.21 device pfet_01v8}}
# Drawn and extracted, the cell's junction and wiring capacitance lengthen
# PULSE about twofold over the schematic's, so the pulse generator's
# pull-ups at the kit's least L (fast) and at 0.2 (short) stand beside
# the common ones at three stages, and a fourth stage with the common ones.
# Extracted, K's reset also lengthens more than RP's end, and under
# mismatch the keeper then undoes a reset: after RP's end, ERROR must fall
# and I8's pull-up raise KF before TG2 joins KF to K.  So I8's pull-up on
# pfet_01v8 (keeper) stands beside the common hvt one, and six fingers of
# I3, which stand in the columns of five.
set short [dict merge $common {XPI6 {0.42 0.2 device pfet_01v8} XPI7 {0.65 0.2 device pfet_01v8}}]
set fast [dict merge $common {XPI6 {0.42 0.15 device pfet_01v8} XPI7 {0.65 0.15 device pfet_01v8}}]
set keeper {XPI8 {0.42 0.15 device pfet_01v8}}
# A timing copy of three fingers (i2x3) charges RP's load a third slower
# than P1's four fingers charge K, so RP outlasts K's reset by more at
# every corner, and frees a column for more fingers of I3.
set i2x3 {XPI2 {2 0.15 fingers 3}}
candidate s2_f3 2 3 $common
candidate s2_f5 2 5 $common
candidate s2_f3_short 2 3 $short
candidate s3_f3 3 3 $common
candidate s3_f5 3 5 $common
candidate s3_f5_short 3 5 $short
candidate s3_f5_short_keeper 3 5 [dict merge $short $keeper]
candidate s3_f5_fast 3 5 $fast
candidate s3_f6_short 3 6 $short
candidate s3_f6_short_keeper 3 6 [dict merge $short $keeper]
candidate s3_f5_short_i2x3 3 5 [dict merge $short $i2x3]
candidate s3_f6_short_i2x3 3 6 [dict merge $short $i2x3]
candidate s3_f8_short_i2x3 3 8 [dict merge $short $i2x3]
candidate s3_f7 3 7 $common
candidate s3_f9 3 9 $common
candidate s4_f5 4 5 $common
candidate s4_f5_keeper 4 5 [dict merge $common $keeper]
candidate s4_f6 4 6 $common
candidate s4_f6_keeper 4 6 [dict merge $common $keeper]
candidate s4_f5_i2x3 4 5 [dict merge $common $i2x3]
candidate s4_f6_i2x3 4 6 [dict merge $common $i2x3]
candidate s4_f8_i2x3 4 8 [dict merge $common $i2x3]
candidate s4_f9 4 9 $common
candidate s4_f12 4 12 $common
# At tt 100 C the hvt keeper gains on N1 and N2, and under mismatch it held
# K through PULSE in about a quarter of the samples; at ss -40 C a slow RP
# fall let the keeper undo P1's reset.  So the keeper's feedback is
# weakened where it fights N1 and N2 (TG2's p-device on pfet_01v8_hvt) and
# where it fights P1's reset (I8's and TG2's n-devices on nfet_01v8), N2
# is three times as wide and N1 longer, N3 and N4 pull RP down harder, a
# timing copy of two fingers ends RP later against K's reset, and I6's
# pull-up at 0.21 keeps PULSE within t_d.
set hot {XNI8 {0.42 0.15 device nfet_01v8} XNT2 {0.42 0.15 device nfet_01v8}
         XPT2 {0.42 0.15 device pfet_01v8_hvt} XN1 {1 0.5} XN2 {1.26 0.15}
         XN3 {1.26 0.15} XN4 {1.26 0.15} XPI2 {2 0.15 fingers 2}
         XPI6 {0.42 0.21 device pfet_01v8}}
candidate s4_f8_i2x2_hot 4 8 [dict merge $common $hot]
