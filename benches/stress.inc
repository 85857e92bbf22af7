* ---------------------------------------------------------------------------
* stress.inc  largest thin-oxide voltage of each device during a transient
* ---------------------------------------------------------------------------
* Control-section include, run right after the transient. Needs the lists
* stress_device, stress_gate, stress_drain and stress_source (nets of each
* device, in the same order) and those nets saved, the devices in the order
* of their groups: 3 trim switches, 2 input devices, 6 cascodes (high-gain,
* low-gain-only and steering fingers), 3 follower devices (the two followers
* and their header) and 2 sinks. Leaves the largest |Vgd| or |Vgs| over the
* whole transient in stress_most, the device and terminal pair that set it in
* stress_by, each group's largest in stress_switch, stress_input,
* stress_cascode, stress_follower and stress_sink, and the largest |Vds|
* (the drain-source rating) in stress_ds_most, set by stress_ds_by.

let stress_each = vector($#stress_device)
let stress_most = 0
set stress_by = "none"
let stress_ds_most = 0
set stress_ds_by = "none"
let stressk = 1
while stressk <= $#stress_device
  set stress_g = $stress_gate[$&stressk]
  set stress_d = $stress_drain[$&stressk]
  set stress_s = $stress_source[$&stressk]
  let stress_gd = vecmax(abs(v($stress_g) - v($stress_d)))
  let stress_gs = vecmax(abs(v($stress_g) - v($stress_s)))
  let stress_ds = vecmax(abs(v($stress_d) - v($stress_s)))
  let stress_each[stressk - 1] = max(stress_gd, stress_gs)
  if stress_ds > stress_ds_most
    let stress_ds_most = stress_ds
    set stress_ds_by = "$stress_device[$&stressk] ($stress_d to $stress_s)"
  end
  if stress_gd > stress_most
    let stress_most = stress_gd
    set stress_by = "$stress_device[$&stressk], gate to drain ($stress_g to $stress_d)"
  end
  if stress_gs > stress_most
    let stress_most = stress_gs
    set stress_by = "$stress_device[$&stressk], gate to source ($stress_g to $stress_s)"
  end
  let stressk = stressk + 1
end
let stress_switch = vecmax(stress_each[0, 2])
let stress_input = vecmax(stress_each[3, 4])
let stress_cascode = vecmax(stress_each[5, 10])
let stress_follower = vecmax(stress_each[11, 13])
let stress_sink = vecmax(stress_each[14, 15])
