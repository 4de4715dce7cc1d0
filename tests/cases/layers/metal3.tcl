template::start layers_metal3
template::frame 0.96
template::via 0.24 2.33
template::paint_box metal3 0.04 2.13 0.92 2.53
template::finish layers_metal3 0.96
