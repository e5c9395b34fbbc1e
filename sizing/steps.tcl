# TDTB_1 sizing steps

# Starting sizes, W and L in um: the cell as first sized by nominal sweeps
start {
    XNI6 {0.42 0.15} XPI6 {1 0.15} XNI7 {0.42 0.15} XPI7 {1 0.15}
    XN1 {1 0.25}
    XN2 {1 0.15}
    XNI8 {0.42 0.15} XPI8 {0.42 0.15} XNI9 {0.42 0.15} XPI9 {0.65 0.15} XNT2 {0.42 0.15} XPT2 {0.42 0.15}
    XP1 {1 0.15} XPI2 {1 0.15}
    XNI1 {0.42 0.15} XPI1 {0.65 0.15} XNT1 {0.42 0.15} XPT1 {0.42 0.15} XNI2 {0.42 0.15}
    XP3 {0.65 0.15} XP2 {0.65 0.15} XN4 {0.84 0.15} XN3 {0.84 0.15} XNRB {0.42 0.15} XPRB {0.65 0.15}
}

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
