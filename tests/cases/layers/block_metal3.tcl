template::start layers_block
template::frame 0.96
template::paint_box metal3 0.04 2.13 0.92 2.53
template::finish layers_block 0.96 BLOCK
