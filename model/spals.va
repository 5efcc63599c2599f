// Behavioural model of the SPALS macro from IN and TEST_EN to OUT and the loop.
`include "disciplines.vams"

// Every state node holds a share of its swing (0 to 1 V), high when it leads
// OUT high. Rise and fall name the OUT edge that a transition leads to.
// Each block is an inner stage that carries its delay (three in the core) and a
// last stage, switched by a smooth threshold of the inner one, that carries its edge.

module spals_model(IN, TEST_EN, OUT, LOOP_CLK, VDDL, VDDH, VSS);
    inout IN, TEST_EN, OUT, LOOP_CLK, VDDL, VDDH, VSS;
    electrical IN, TEST_EN, OUT, LOOP_CLK, VDDL, VDDH, VSS;

    electrical loop_inverted, select_inner, select_edge;
    electrical inbuf_inner, inbuf_edge, core_first, core_second, core_inner, core_edge;
    electrical bbm_inner, bbm_edge, output_inner;
    electrical dnshift_inner, dnshift_edge, clock_inner, clock_edge;

    // Defaults are the tt fit of "signoff sim signoff/spals.toml model --corner tt"
    // (drawn core extracted, the other blocks schematic with their wire loads).
    (* type="instance" *) parameter real delay_scale = 1.0 from (0:inf);  // multiplies every time constant and resistance
    (* type="instance" *) parameter real dnshift_threshold = 0.5091 from (0:inf);  // OUT trip level, share of VDDL
    parameter real threshold_width = 0.02 from (0:0.2];  // tanh width of every threshold, share of swing

    // time constants (s); loop inverter rise is LOOP falling; the core's inner ones are each of its three
    parameter real loop_inverter_tau_rise = 148.3e-12 from (0:inf);
    parameter real loop_inverter_tau_fall = 124.9e-12 from (0:inf);
    parameter real select_inner_tau_rise = 53.34e-12 from (0:inf);
    parameter real select_inner_tau_fall = 57.19e-12 from (0:inf);
    parameter real select_edge_tau_rise = 70.04e-12 from (0:inf);
    parameter real select_edge_tau_fall = 51.38e-12 from (0:inf);
    parameter real inbuf_inner_tau_rise = 131e-12 from (0:inf);
    parameter real inbuf_inner_tau_fall = 131.8e-12 from (0:inf);
    parameter real inbuf_edge_tau_rise = 26.5e-12 from (0:inf);
    parameter real inbuf_edge_tau_fall = 18.46e-12 from (0:inf);
    parameter real core_inner_tau_rise = 231.3e-12 from (0:inf);
    parameter real core_inner_tau_fall = 204.4e-12 from (0:inf);
    parameter real core_edge_tau_rise = 56.8e-12 from (0:inf);
    parameter real core_edge_tau_fall = 135.2e-12 from (0:inf);
    parameter real bbm_inner_tau_rise = 142.9e-12 from (0:inf);
    parameter real bbm_inner_tau_fall = 229.4e-12 from (0:inf);
    parameter real bbm_edge_tau_rise = 127.5e-12 from (0:inf);
    parameter real bbm_edge_tau_fall = 130.4e-12 from (0:inf);
    parameter real output_inner_tau_rise = 159.8e-12 from (0:inf);
    parameter real output_inner_tau_fall = 161.7e-12 from (0:inf);
    parameter real dnshift_inner_tau_rise = 165.7e-12 from (0:inf);
    parameter real dnshift_inner_tau_fall = 334.2e-12 from (0:inf);
    parameter real dnshift_edge_tau_rise = 79.62e-12 from (0:inf);
    parameter real dnshift_edge_tau_fall = 79.33e-12 from (0:inf);
    parameter real clock_inner_tau_rise = 144.5e-12 from (0:inf);
    parameter real clock_inner_tau_fall = 173.4e-12 from (0:inf);
    parameter real clock_edge_tau_rise = 23.27e-12 from (0:inf);
    parameter real clock_edge_tau_fall = 22.25e-12 from (0:inf);

    // output pair into OUT (ohm)
    parameter real output_pullup_resistance = 62.91 from (0:inf);
    parameter real output_pulldown_resistance = 52.14 from (0:inf);
    parameter real loop_clock_resistance = 100 from (0:inf);  // LOOP_CLK drive (ohm)

    // state nodes charge 1 pF, so their currents sit near a milliampere
    localparam real state_capacitance = 1e-12;

    real vddl, in_level, enable, select_target, output_on;

    analog function real step;
        input x, width;
        real x, width;
        step = 0.5 * (1 + tanh(x / width));
    endfunction

    // rate of one first-order stage (1/s), rise or fall by the sign of its error
    analog function real rate;
        input error, tau_rise, tau_fall, width;
        real error, tau_rise, tau_fall, width;
        real up;
        begin
            up = step(error, width);
            rate = error * (up / tau_rise + (1 - up) / tau_fall);
        end
    endfunction

    analog begin
        vddl = max(V(VDDL, VSS), 0.1);
        in_level = step(V(IN, VSS) / vddl - 0.5, threshold_width);
        enable = step(V(TEST_EN, VSS) / vddl - 0.5, threshold_width);

        // test gate: IN in normal mode, the inverted loop with TEST_EN high
        I(loop_inverted) <+ state_capacitance * (ddt(V(loop_inverted))
            - rate(step(0.5 - V(dnshift_edge), threshold_width) - V(loop_inverted),
                   loop_inverter_tau_rise * delay_scale, loop_inverter_tau_fall * delay_scale, threshold_width));
        select_target = (1 - enable) * in_level + enable * step(V(loop_inverted) - 0.5, threshold_width);
        I(select_inner) <+ state_capacitance * (ddt(V(select_inner))
            - rate(select_target - V(select_inner),
                   select_inner_tau_rise * delay_scale, select_inner_tau_fall * delay_scale, threshold_width));
        I(select_edge) <+ state_capacitance * (ddt(V(select_edge))
            - rate(step(V(select_inner) - 0.5, threshold_width) - V(select_edge),
                   select_edge_tau_rise * delay_scale, select_edge_tau_fall * delay_scale, threshold_width));

        // input buffer
        I(inbuf_inner) <+ state_capacitance * (ddt(V(inbuf_inner))
            - rate(step(V(select_edge) - 0.5, threshold_width) - V(inbuf_inner),
                   inbuf_inner_tau_rise * delay_scale, inbuf_inner_tau_fall * delay_scale, threshold_width));
        I(inbuf_edge) <+ state_capacitance * (ddt(V(inbuf_edge))
            - rate(step(V(inbuf_inner) - 0.5, threshold_width) - V(inbuf_edge),
                   inbuf_edge_tau_rise * delay_scale, inbuf_edge_tau_fall * delay_scale, threshold_width));

        // level shifter and driver stages
        // split the delay over three equal inner stages: the latch regenerates and has settled within
        // half a ring period, where one stage of three times the time constant has not
        I(core_first) <+ state_capacitance * (ddt(V(core_first))
            - rate(step(V(inbuf_edge) - 0.5, threshold_width) - V(core_first),
                   core_inner_tau_rise * delay_scale, core_inner_tau_fall * delay_scale, threshold_width));
        I(core_second) <+ state_capacitance * (ddt(V(core_second))
            - rate(step(V(core_first) - 0.5, threshold_width) - V(core_second),
                   core_inner_tau_rise * delay_scale, core_inner_tau_fall * delay_scale, threshold_width));
        I(core_inner) <+ state_capacitance * (ddt(V(core_inner))
            - rate(step(V(core_second) - 0.5, threshold_width) - V(core_inner),
                   core_inner_tau_rise * delay_scale, core_inner_tau_fall * delay_scale, threshold_width));
        I(core_edge) <+ state_capacitance * (ddt(V(core_edge))
            - rate(step(V(core_inner) - 0.5, threshold_width) - V(core_edge),
                   core_edge_tau_rise * delay_scale, core_edge_tau_fall * delay_scale, threshold_width));

        // break-before-make gates, to the arriving output gate
        I(bbm_inner) <+ state_capacitance * (ddt(V(bbm_inner))
            - rate(step(V(core_edge) - 0.5, threshold_width) - V(bbm_inner),
                   bbm_inner_tau_rise * delay_scale, bbm_inner_tau_fall * delay_scale, threshold_width));
        I(bbm_edge) <+ state_capacitance * (ddt(V(bbm_edge))
            - rate(step(V(bbm_inner) - 0.5, threshold_width) - V(bbm_edge),
                   bbm_edge_tau_rise * delay_scale, bbm_edge_tau_fall * delay_scale, threshold_width));

        // output pair: separate pull-up and pull-down conductances into the real load
        I(output_inner) <+ state_capacitance * (ddt(V(output_inner))
            - rate(step(V(bbm_edge) - 0.5, threshold_width) - V(output_inner),
                   output_inner_tau_rise * delay_scale, output_inner_tau_fall * delay_scale, threshold_width));
        output_on = step(V(output_inner) - 0.5, threshold_width);
        I(VDDH, OUT) <+ output_on * V(VDDH, OUT) / (output_pullup_resistance * delay_scale);
        I(OUT, VSS) <+ (1 - output_on) * V(OUT, VSS) / (output_pulldown_resistance * delay_scale);

        // down-shifter
        I(dnshift_inner) <+ state_capacitance * (ddt(V(dnshift_inner))
            - rate(step(V(OUT, VSS) / vddl - dnshift_threshold, threshold_width) - V(dnshift_inner),
                   dnshift_inner_tau_rise * delay_scale, dnshift_inner_tau_fall * delay_scale, threshold_width));
        I(dnshift_edge) <+ state_capacitance * (ddt(V(dnshift_edge))
            - rate(step(V(dnshift_inner) - 0.5, threshold_width) - V(dnshift_edge),
                   dnshift_edge_tau_rise * delay_scale, dnshift_edge_tau_fall * delay_scale, threshold_width));

        // loop clock gate: TEST_EN and LOOP
        I(clock_inner) <+ state_capacitance * (ddt(V(clock_inner))
            - rate(enable * step(V(dnshift_edge) - 0.5, threshold_width) - V(clock_inner),
                   clock_inner_tau_rise * delay_scale, clock_inner_tau_fall * delay_scale, threshold_width));
        I(clock_edge) <+ state_capacitance * (ddt(V(clock_edge))
            - rate(step(V(clock_inner) - 0.5, threshold_width) - V(clock_edge),
                   clock_edge_tau_rise * delay_scale, clock_edge_tau_fall * delay_scale, threshold_width));
        I(LOOP_CLK, VSS) <+ (V(LOOP_CLK, VSS) - vddl * V(clock_edge)) / loop_clock_resistance;
    end
endmodule
