.control
let supply = v(vdd)[0]
let half = supply/2

* READS
* Each cell is read twice, on the first and second fall of its read row. Q is taken just before
* SAE falls at the end of that read. The first pass holds k mod 2 in cell k and the second its
* inverse. Every measure has a name of its own, so none keeps a value from an earlier read.
let bits_correct = 0
let cell = 0
while cell lt 16
  let pass = 1
  while pass le 2
    let read = 10*cell + pass
    meas tran row_r$&read when v(rwl$&cell)=$&half fall=$&pass
    let row_fall = row_r$&read
    meas tran end_r$&read when v(sae)=$&half fall=1 td=$&row_fall
    let sample = end_r$&read - 0.1n
    meas tran q_r$&read find v(q) at=$&sample
    let expected = cell - 2*floor(cell/2)
    if pass eq 2
      let expected = 1 - expected
    end
    let bit = q_r$&read gt half
    let bits_correct = bits_correct + (bit eq expected)
    let pass = pass + 1
  end
  let cell = cell + 1
end
print bits_correct
.endc
