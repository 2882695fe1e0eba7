# ---------------------------------------------------------------------------
# ci_kept.tcl  Proof points kept where a model once missed
# ---------------------------------------------------------------------------
# Each point joins the unseen points of its net and corner at every
# strandpi grid, whatever grid is picked, so a miss once found is judged
# again. Lengths in um, slews in ns.
# net           corner             L        S       what missed, and where
out30ma_c2p     typ_1p2V_3p3V_25C  1544.44  1.5741  {interp_excess 1.12 on the D slew rise, with four reference slews; signoff run signoff/strand_pi.toml}
in_p2c          typ_1p2V_3p3V_25C  3514.88  1.14    {pi_excess 1.10 on the p2c delay rise, with the pi scanned at the end slews only; signoff run signoff/strand_pi.toml}
