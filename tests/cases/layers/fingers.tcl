template::start layers_fingers
template::gap_rows
template::frame 2.88
set x [template::columns 0.36 {
    {source contact -n out -p out}
    {pair gate -n in -p in -w 0.74 -nf 2 -inner_n out -inner_p out}
    {source_right contact -n out -p out}
}]
puts "centres $x"
template::finish layers_fingers 2.88
