* mixed: mixed-mode S-parameters of a single-ended input and a differential output
* Start low: a let that fails on a missing vector keeps the value it had.
let mixed_ok = 0
let mixed_size = -1

let mm11 = s11
let mm1d = (s12 - s13)/sqrt(2)
let mm1c = (s12 + s13)/sqrt(2)
let mmd1 = (s21 - s31)/sqrt(2)
let mmc1 = (s21 + s31)/sqrt(2)
let mmdd = (s22 - s23 - s32 + s33)/2
let mmdc = (s22 + s23 - s32 - s33)/2
let mmcd = (s22 - s23 + s32 - s33)/2
let mmcc = (s22 + s23 + s32 + s33)/2

* ngspice pads a shorter vector with its last value, so compare the lengths
let mixed_points = length(s11)
let mixed_lengths = (length(s12) eq mixed_points) and (length(s13) eq mixed_points) and (length(s21) eq mixed_points) and (length(s22) eq mixed_points) and (length(s23) eq mixed_points) and (length(s31) eq mixed_points) and (length(s32) eq mixed_points) and (length(s33) eq mixed_points)

* A NaN or inf anywhere carries into the mean, and x*0 is 0 only for a finite x.
let mixed_size = mean(mag(s11) + mag(s12) + mag(s13) + mag(s21) + mag(s22) + mag(s23) + mag(s31) + mag(s32) + mag(s33))
let mixed_ok = (mixed_size ge 0) and (mixed_size*0 eq 0) and mixed_lengths and (mixed_points ge 2)

if mixed_ok eq 0
  if mixed_size lt 0
    echo "mixed: an S-parameter vector is missing"
  else
    if mixed_points lt 2
      echo "mixed: fewer than 2 points"
    else
      if mixed_lengths eq 0
        echo "mixed: S-parameter vectors of unequal length"
      else
        echo "mixed: S-parameters not finite"
      end
    end
  end
end
