# SKY130 roles as temvc tile writes them for the arrays
[layers]
activ = [65, 20]
tap = [65, 44]
gatpoly = [66, 20]
cont = [66, 44]
metal1 = [68, 20]
metal1_pin = [68, 16]
metal1_text = [68, 5]
via1 = [68, 44]
metal2 = [69, 20]
metal2_pin = [69, 16]
metal2_text = [69, 5]
via2 = [69, 44]
metal3 = [70, 20]
metal3_pin = [70, 16]
metal3_text = [70, 5]
psd = [94, 20]
nwell = [64, 20]
nsd = [93, 44]
li1 = [67, 20]
li1_pin = [67, 16]
li1_text = [67, 5]
mcon = [67, 44]
