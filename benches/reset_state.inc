* controls held in the reset state at the operating point
* ngspice solves the operating point before d_cosim has run, with every controller output low. That
* leaves the amplifiers at the rail, and the bias then needs about 6 us to recover from their swing
* into unity feedback. The controls that are high under reset are ORed with the reset line, so the
* operating point is the reset state that the controller's asynchronous reset sets on the chip. The
* gates have 1 ps delays so that these lines keep their timing against the others.
Areset_active rst_n reset_active logic_not
.model logic_not d_inverter rise_delay=1e-12 fall_delay=1e-12
Ahold_acc_z [acc_z reset_active] acc_z_held logic_or
Ahold_acc_fb [acc_fb reset_active] acc_fb_held logic_or
Ahold_acc_n [acc_n reset_active] acc_n_held logic_or
Ahold_acc_t [acc_t reset_active] acc_t_held logic_or
Ahold_acc_fz [acc_fz reset_active] acc_fz_held logic_or
Ahold_a_z [a_z reset_active] a_z_held logic_or
Ahold_a_fb [a_fb reset_active] a_fb_held logic_or
Ahold_a_b [a_b reset_active] a_b_held logic_or
Ahold_a_cz [a_cz reset_active] a_cz_held logic_or
Ahold_b_z [b_z reset_active] b_z_held logic_or
Ahold_b_fb [b_fb reset_active] b_fb_held logic_or
Ahold_b_b [b_b reset_active] b_b_held logic_or
Ahold_b_cz [b_cz reset_active] b_cz_held logic_or
.model logic_or d_or rise_delay=1e-12 fall_delay=1e-12
