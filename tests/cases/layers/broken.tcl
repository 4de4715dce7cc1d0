# calls a step the template does not have
template::start layers_broken
template::paint_box metal3 0.04 2.13 0.92 2.53
template::draw_row 0.96
template::finish layers_broken 0.96
