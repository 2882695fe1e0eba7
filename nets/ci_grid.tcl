# ---------------------------------------------------------------------------
# ci_grid.tcl  Frozen reference grid, proof points and pi reach
# ---------------------------------------------------------------------------
# Generated file. Each entry was written by strandpi::refnet::freeze, the last by:
#   tclsh bin/strandpi grid --net nets/out4ma_c2p.tcl --corner typ_1p2V_3p3V_25C
# Lengths in um, slews in ns. The pi met max(5%, 2 ps) on driver delay and slew
# at both end slews from low to reach; last_fail and first_fail bracket that
# window, and an empty value means the end of the length range.

out4ma_c2p {
    typ_1p2V_3p3V_25C {
        lengths    {20 35.9857034395 477.056701087 1085.70041026 1953.48464939 3125.28770627 5000}
        slews      {0.0186 0.0966 0.6408 2.5074}
        unseen {
            {26.8275 0.0576}
            {26.8275 0.3687}
            {26.8275 1.5741}
            {131.024 0.0576}
            {131.024 0.3687}
            {131.024 1.5741}
            {719.681 0.0576}
            {719.681 0.3687}
            {719.681 1.5741}
            {1456.33 0.0576}
            {1456.33 0.3687}
            {1456.33 1.5741}
            {2470.87 0.0576}
            {2470.87 0.3687}
            {2470.87 1.5741}
            {3953.03 0.0576}
            {3953.03 0.3687}
            {3953.03 1.5741}
            {206.948 1.28641}
            {717.393 0.97147}
            {1616.09 1.26427}
            {425.926 0.181416}
            {2063.68 0.512478}
            {1228.38 1.35199}
        }
        low        1221.04031182
        reach      3125.28770627
        last_fail  1085.70041026
        first_fail 3514.87596333
        seed       1
    }
}
