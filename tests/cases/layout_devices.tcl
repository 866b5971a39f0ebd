set device_sizes {
    pair4 {type nfet_01v8 finger_w 1.000 l 0.500 fingers 4}
    pair6 {type nfet_01v8 finger_w 1.000 l 0.500 fingers 6}
    tail {type nfet_01v8 finger_w 1.000 l 1.000 fingers 4}
    switch {type nfet_01v8 finger_w 0.500 l 0.150 fingers 3}
    load {type nfet_01v8 finger_w 0.500 l 0.150 fingers 2}
    bias {type nfet_01v8 finger_w 1.000 l 1.000 fingers 1}
}
set device_table {
    a4 {pair4 {outn inp tail}}
    b4 {pair4 {outp inn tail}}
    a6 {pair6 {xn inp tail}}
    b6 {pair6 {xp inn tail}}
    mt {tail {tail bias sink}}
    ms {switch {sink en VSS}}
    ml1 {load {outn outp VSS}}
    ml2 {load {outp outn VSS}}
    mb {bias {bias bias VSS}}
}
set net_pairs {inp inn outp outn xn xp}
set power_rail VDD
set ground_rail VSS
set side_gap 200
set twist_offset 80
