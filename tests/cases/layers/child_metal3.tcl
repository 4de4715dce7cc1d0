template::start layers_child
template::paint_box metal3 0.04 2.13 0.92 2.53

template::start layers_parent
template::frame 0.96
template::place layers_child 0
template::finish layers_parent 0.96
