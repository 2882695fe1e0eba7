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
        lengths    {20 477.056701087 763.220455081 1221.04031182 1953.48464939 3125.28770627 5000}
        slews      {0.0186 0.174 0.6408 2.5074}
        unseen {
            {97.6787 0.0963}
            {97.6787 0.4074}
            {97.6787 1.5741}
            {603.407 0.0963}
            {603.407 0.4074}
            {603.407 1.5741}
            {965.362 0.0963}
            {965.362 0.4074}
            {965.362 1.5741}
            {1544.44 0.0963}
            {1544.44 0.4074}
            {1544.44 1.5741}
            {2470.87 0.0963}
            {2470.87 0.4074}
            {2470.87 1.5741}
            {3953.03 0.0963}
            {3953.03 0.4074}
            {3953.03 1.5741}
            {206.948 1.28641}
            {717.393 0.97147}
            {1616.09 1.26427}
            {425.926 0.181416}
            {2063.68 0.512478}
            {1228.38 1.35199}
        }
        low        1373.25124778
        reach      3125.28770627
        last_fail  1221.04031182
        first_fail 3514.87596333
        seed       1
    }
}
