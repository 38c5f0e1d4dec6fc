[layers]
activ = [1, 0]
gatpoly = [5, 0]
cont = [6, 0]
metal1 = [8, 0]
metal1_pin = [8, 2]
metal1_text = [8, 25]
via1 = [19, 0]
metal2 = [10, 0]
metal2_pin = [10, 2]
metal2_text = [10, 25]
via2 = [29, 0]
metal3 = [30, 0]
metal3_pin = [30, 2]
metal3_text = [30, 25]
psd = [14, 0]
nwell = [31, 0]
