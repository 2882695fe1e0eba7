# ---------------------------------------------------------------------------
# stages.tcl  Two stages for the OpenSTA batch runner
# ---------------------------------------------------------------------------

set stages {
    {
        id     s0
        driver {instance drv cell sg13g2_buf_4 input A output X}
        sinks  {
            {instance ff   cell sg13g2_dfrbp_1     pin D}
            {instance pad0 cell sg13g2_IOPadOut4mA pin c2p}
        }
        pad    {cell sg13g2_IOPadOut4mA pin c2p load_pf 0.5}
    }
    {
        id     s1
        driver {instance drv cell sg13g2_buf_1 input A output X}
        sinks  {
            {instance ff  cell sg13g2_dfrbp_1 pin D}
            {instance buf cell sg13g2_buf_8   pin A}
        }
    }
}
