# ---------------------------------------------------------------------------
# ci_grid.tcl  Frozen reference grid, proof points and pi reach
# ---------------------------------------------------------------------------
# Generated file. Each entry was written by strandpi::refnet::freeze, the last by:
#   tclsh bin/strandpi grid --net nets/out4ma_c2p.tcl --corner typ_1p2V_3p3V_25C
# Lengths in um, slews in ns. The pi met max(5%, 2 ps) on driver delay and slew
# at both end slews from low to reach; last_fail and first_fail bracket that
# window, and an empty value means the end of the length range. Stage and pad
# paths held 10% at both end slews from path_low to path_high, and missed at
# path_below and path_above. Views are written from path_low up to the lesser
# of path_high and reach. The unseen points are the midpoints, six draws
# with the seed, three short-end lengths in the lower half of the first
# interval, the middle of the lower half of every other interval, and one
# length inside each end of the written range.

out4ma_c2p {
    typ_1p2V_3p3V_25C {
        lengths    {20 377.163797904 763.220455081 1221.04031182 1953.48464939 3125.28770627 5000}
        slews      {0.0186 0.0966 0.6408 2.5074}
        unseen {
            {86.852 0.0576}
            {86.852 0.3687}
            {86.852 1.5741}
            {536.525 0.0576}
            {536.525 0.3687}
            {536.525 1.5741}
            {965.362 0.0576}
            {965.362 0.3687}
            {965.362 1.5741}
            {1544.44 0.0576}
            {1544.44 0.3687}
            {1544.44 1.5741}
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
            {28.8714 0.0186}
            {28.8714 0.0576}
            {28.8714 0.3687}
            {28.8714 1.5741}
            {41.6778 0.0186}
            {41.6778 0.0576}
            {41.6778 0.3687}
            {41.6778 1.5741}
            {60.1648 0.0186}
            {60.1648 0.0576}
            {60.1648 0.3687}
            {60.1648 1.5741}
            {449.842 0.0576}
            {449.842 0.3687}
            {449.842 1.5741}
            {858.361 0.0576}
            {858.361 0.3687}
            {858.361 1.5741}
            {1373.25 0.0576}
            {1373.25 0.3687}
            {1373.25 1.5741}
            {2197 0.0576}
            {2197 0.3687}
            {2197 1.5741}
            {3514.88 0.0576}
            {3514.88 0.3687}
            {3514.88 1.5741}
            {298.188 0.0186}
            {298.188 0.0576}
            {298.188 0.3687}
            {298.188 1.5741}
            {1776.8 0.0186}
            {1776.8 0.0576}
            {1776.8 0.3687}
            {1776.8 1.5741}
        }
        low        1373.25124778
        reach      3125.28770627
        last_fail  1221.04031182
        first_fail 3514.87596333
        path_low   235.749076168
        path_high  1953.48464939
        path_below 209.618688454
        path_above 2196.99972745
        seed       1
    }
}
