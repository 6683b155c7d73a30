Folding node pole and mirror doublet with ideal elements
vdrive drive 0 dc 0 ac 1

* Folding node, held by the cascode's gm and gmbs
gfold 0 fold drive 0 1
gcascode fold 0 fold 0 %(gm_cascode)s
gbody fold 0 fold 0 %(gmbs_cascode)s
cfold fold 0 %(c_fold)s

* Mirror path, with half the signal straight to OUT and half through node X
gstraight 0 out drive 0 0.5
gside 0 x drive 0 0.5
gmirror x 0 x 0 %(gm_mirror)s
cmirror x 0 %(c_mirror)s
gcopy 0 out x 0 %(gm_mirror)s
rload out 0 1

.control
* Find the folding node's -3 dB frequency
ac dec 100 1k 100g
let fold_gain = vdb(fold)
meas ac fold_flat find fold_gain at = 1k
let fold_target = fold_flat - 3.0103
meas ac fold_pole when fold_gain = fold_target

* Read the mirror path's transfer at 10 MHz, 100 MHz and 1 GHz
ac dec 1 10meg 1g
set numdgt = 12
let frequency_0 = real(frequency[0])
let frequency_1 = real(frequency[1])
let frequency_2 = real(frequency[2])
let real_0 = real(v(out)[0])
let real_1 = real(v(out)[1])
let real_2 = real(v(out)[2])
let imag_0 = imag(v(out)[0])
let imag_1 = imag(v(out)[1])
let imag_2 = imag(v(out)[2])
print frequency_0 frequency_1 frequency_2
print real_0 real_1 real_2
print imag_0 imag_1 imag_2
.endc
.end
