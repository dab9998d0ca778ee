* amstick.verify.resim.capacitance: AC over bias (control lines, docs/resim.md "Input capacitance").
* The pin's source @SRC@ is stepped from 0 V in @STEPS@ steps of @VSTEP@ V; at each bias an AC analysis at
* @FREQ@ Hz gives C(V) = -Im(I) / (2 pi f) (@OMEGA@ rad/s) at the pin and at the reference capacitor's source
* @REFSRC@. cqs is the mean of C(V) over the swing (trapezoid rule), cqmin its least value, crefq the reference.
setplot const
let cq = vector(@POINTS@)
let crq = vector(@POINTS@)
let k = 0
while k <= @STEPS@
  alter @SRC@ dc = k * @VSTEP@
  ac lin 1 @FREQ@ @FREQ@
  let cq[k] = -imag(@SRC@#branch) / @OMEGA@
  let crq[k] = -imag(@REFSRC@#branch) / @OMEGA@
  let k = k + 1
end
let qsum = 0
let k = 0
while k < @STEPS@
  let qsum = qsum + 0.5 * (cq[k] + cq[k + 1])
  let k = k + 1
end
let cqs = qsum / @STEPS@
let cqmin = vecmin(cq)
let crefq = mean(crq)
print cqs
print cqmin
print crefq
