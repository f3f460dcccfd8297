* upper case directives and keys, trailing $ comments, m=1, lower case w and l
.SUBCKT X A Y VPWR VGND VPB VNB $ ports
  MN0 Y A VGND VNB nfet_01v8_lvt w=0.65 l=0.15 $ pull-down
MP0 Y A VPWR VPB pfet_01v8 W=1 L=0.15 M=1

.ENDS X
