# ---------------------------------------------------------------------------
# ci_sample.tcl  Nets that CI proves, by pad
# ---------------------------------------------------------------------------
# One bench a pad, so every pad has a net here. Out4mA and Out30mA carry the
# c2p nets with the flip-flop branch, under sg13g2_buf_4 and sg13g2_buf_8.
# InOut16mA carries both pins that switch its driver: c2p, timed on to the
# pad pin, and c2p_en, judged up to its own pin. IOPadIn carries the p2c
# net, driven through the pad's receiver. The one net left to the main job,
# inout16ma_p2c, has the same receiver path and branches as in_p2c.

sg13g2_IOPadOut4mA     {nets/out4ma_c2p.tcl}
sg13g2_IOPadOut30mA    {nets/out30ma_c2p.tcl}
sg13g2_IOPadInOut16mA  {nets/inout16ma_c2p.tcl nets/inout16ma_c2p_en.tcl}
sg13g2_IOPadIn         {nets/in_p2c.tcl}
