// Nunap behavioural model

`include "constants.vams"
`include "disciplines.vams"

module nunap(rfin, rfout, vcc, gnd);
    inout rfin, rfout, vcc, gnd;
    electrical rfin, rfout, vcc, gnd;
    electrical chip, in_pad, in_base, in_choke;
    electrical out_pad, out_col, out_choke, out_term;
    electrical pair_a, pair_b, pole, lead;

    // range pin, 1 for high and 0 for low
    parameter integer range = 1 from [0:1];

    // input network, shared by both ranges
    parameter real l_bond_in = 0.4n from (0:inf);
    parameter real c_pad_in = 10f from (0:inf);
    parameter real c_block_in = 1.6p from (0:inf);
    parameter real r_shunt_in = 53 from (0:inf);
    parameter real l_choke_in = 3.6n from (0:inf);
    parameter real r_choke_in = 13 from (0:inf);
    parameter real c_base_in = 0.19p from (0:inf);

    // output network, passives shared by both ranges
    parameter real l_bond_out = 0.4n from (0:inf);
    parameter real c_pad_out = 45f from (0:inf);
    parameter real c_couple_out = 3.4p from (0:inf);
    parameter real l_choke_out = 2.6n from (0:inf);
    parameter real r_choke_out = 21 from (0:inf);
    parameter real r_term_out = 130 from (0:inf);
    parameter real c_term_out = 0.18p from (0:inf);
    parameter real c_col_high = 0.23p from (0:inf);
    parameter real c_col_low = 0.23p from (0:inf);
    parameter real r_col_high = 90 from (0:inf);
    parameter real r_col_low = 90 from (0:inf);

    // transconductance from the base node to the collector node, negative since both stages invert
    parameter real gm_high = -0.25;
    parameter real gm_low = -0.2;
    parameter real f_peak_high = 17G from (0:inf);
    parameter real f_peak_low = 20G from (0:inf);
    parameter real q_peak_high = 1.2 from (0:inf);
    parameter real q_peak_low = 1.3 from (0:inf);
    parameter real f_zero_high = 14G from (0:inf);
    parameter real f_zero_low = 20G from (0:inf);
    parameter real f_pole_high = 100G from (0:inf);
    parameter real f_pole_low = 35G from (0:inf);

    // chip ground's return to the board
    parameter real l_ground = 50p from (0:inf);
    parameter real r_ground = 0.01 from (0:inf);

    // compression and supply
    parameter real isat_high = 28m from (0:inf);
    parameter real isat_low = 19m from (0:inf);
    parameter real idc_high = 21m from [0:inf);
    parameter real idc_low = 13.3m from [0:inf);

    real gm, q_peak, tau_peak, tau_zero, tau_pole, isat, c_col, r_col, idc;

    branch (chip, gnd) ground_bond;
    branch (rfin, in_pad) bond_in;
    branch (in_base, in_choke) choke_in;
    branch (rfout, out_pad) bond_out;
    branch (out_col, out_choke) choke_out;

    analog begin
        // select the range
        gm = range ? gm_high : gm_low;
        q_peak = range ? q_peak_high : q_peak_low;
        tau_peak = 1 / (`M_TWO_PI * (range ? f_peak_high : f_peak_low));
        tau_zero = 1 / (`M_TWO_PI * (range ? f_zero_high : f_zero_low));
        tau_pole = 1 / (`M_TWO_PI * (range ? f_pole_high : f_pole_low));
        isat = range ? isat_high : isat_low;
        c_col = range ? c_col_high : c_col_low;
        r_col = range ? r_col_high : r_col_low;
        idc = range ? idc_high : idc_low;

        // ground bond
        V(ground_bond) <+ r_ground * I(ground_bond) + l_ground * ddt(I(ground_bond));

        // input band-pass
        V(bond_in) <+ l_bond_in * ddt(I(bond_in));
        I(in_pad, chip) <+ c_pad_in * ddt(V(in_pad, chip));
        I(in_pad, in_base) <+ c_block_in * ddt(V(in_pad, in_base));
        I(in_base, chip) <+ V(in_base, chip) / r_shunt_in + c_base_in * ddt(V(in_base, chip));
        V(choke_in) <+ l_choke_in * ddt(I(choke_in));
        I(in_choke, chip) <+ V(in_choke, chip) / r_choke_in;

        // resonant pair, one volt per volt of base signal
        I(pair_a) <+ tau_peak * ddt(V(pair_a)) - V(pair_b);
        I(pair_b) <+ tau_peak * ddt(V(pair_b)) + V(pair_b) / q_peak + V(pair_a) - V(in_base, chip);

        // real pole, then zero
        I(pole) <+ V(pole) + tau_pole * ddt(V(pole)) - V(pair_a);
        I(lead) <+ V(lead) - V(pole) - tau_zero * ddt(V(pole));

        // limited collector current
        I(out_col, chip) <+ isat * tanh(gm * V(lead) / isat);

        // output network
        I(out_col, chip) <+ V(out_col, chip) / r_col + c_col * ddt(V(out_col, chip));
        V(choke_out) <+ l_choke_out * ddt(I(choke_out));
        I(out_choke, chip) <+ V(out_choke, chip) / r_choke_out;
        I(out_col, out_term) <+ V(out_col, out_term) / r_term_out;
        I(out_term, chip) <+ c_term_out * ddt(V(out_term, chip));
        I(out_col, out_pad) <+ c_couple_out * ddt(V(out_col, out_pad));
        I(out_pad, chip) <+ c_pad_out * ddt(V(out_pad, chip));
        V(bond_out) <+ l_bond_out * ddt(I(bond_out));

        // supply current
        I(vcc, gnd) <+ idc;
    end
endmodule
