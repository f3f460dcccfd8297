* the ports of a two-input cell whose decks are planned and never simulated
.subckt PAIR A B Y VPWR VGND VPB VNB
.ends PAIR
