net out4ma_c2p pad {cell sg13g2_IOPadOut4mA pin c2p load_pf 0.5} driver
