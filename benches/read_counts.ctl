* Output counts of the sequencer at time t_read: m_sum, mf_sum, n1_sum, n2_sum.
* Sourcing it makes it the current circuit, so read device values before the call.
* A bit that cannot be read clears ok.
.control
let m_sum = 0
let mf_sum = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = -1
  meas tran level FIND v(m$bit) AT=$&t_read
  if level < 0
    let ok = 0
  end
  if level > half
    let m_sum = m_sum + weight
  end
  let level = -1
  meas tran level FIND v(mf$bit) AT=$&t_read
  if level < 0
    let ok = 0
  end
  if level > half
    let mf_sum = mf_sum + weight
  end
  let weight = weight * 2
end

let n1_sum = 0
let n2_sum = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  let level = -1
  meas tran level FIND v(n1_$bit) AT=$&t_read
  if level < 0
    let ok = 0
  end
  if level > half
    let n1_sum = n1_sum + weight
  end
  let level = -1
  meas tran level FIND v(n2_$bit) AT=$&t_read
  if level < 0
    let ok = 0
  end
  if level > half
    let n2_sum = n2_sum + weight
  end
  let weight = weight * 2
end
.endc
