* Test input written for the pin-access probe: a cell with supply and body pins only
.SUBCKT pa_tap_1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS pa_tap_1
