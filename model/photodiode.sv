// Pixel photodiode, open circuit in the exposure and shorted by the zeroing switch.

`timescale 1ns/1ps

module satcol_photodiode (
    input  real  photocurrent,                // amperes into the anode
    input  logic zero,                        // high shorts the anode through the zeroing switch
    output real  anode                        // volts
);

    import satcol_parameters::*;

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE    = 1.602176634e-19;
    localparam int  TABLE     = 64;

    real saturation;                          // I_s at the corner temperature
    real emission;                            // n
    real thermal;                             // V_T
    real zero_ohm;
    real step;                                // seconds
    int  levels;
    real level [TABLE];                       // anode bias of each capacitance entry
    real capacitance [TABLE];
    real charge_at [TABLE];                   // charge from 0 V to each level

    // ANODE CHARGE
    // Q(V) integrates the capacitance table, linear between entries and along the end segments.
    // The segment is searched from the last one used, since the anode moves little in a step.
    int  segment;
    real cap_here;                            // C(V) at the last charge() call

    function real charge(input real volts);
        while (segment > 0 && volts < level[segment]) segment--;
        while (segment < levels - 2 && volts > level[segment + 1]) segment++;
        cap_here = capacitance[segment] + (capacitance[segment + 1] - capacitance[segment])
            * (volts - level[segment]) / (level[segment + 1] - level[segment]);
        return charge_at[segment] + 0.5 * (capacitance[segment] + cap_here) * (volts - level[segment]);
    endfunction

    // INTEGRATION
    // Backward Euler on the charge, Q(V) - Q(V_old) = dt (I_ph - I_s (exp(V/(n V_T)) - 1) - V/R_zero),
    // solved by Newton. The implicit step stays stable where the diode's time constant falls far below dt.
    // Each Newton move is held to 50 mV, because a bright first step from 0 V would otherwise jump
    // volts past the exponential's range.
    localparam int  ITERATIONS = 200;
    localparam real LIMIT      = 0.05;
    real target, volts, forward, change, shunt;
    int  iteration;

    initial begin
        saturation = get("diode_is");
        emission   = get("diode_n");
        thermal    = BOLTZMANN * (get("temperature_c") + 273.15) / CHARGE;
        zero_ohm   = get("zero_ohm");
        step       = get("step_ns") * 1e-9;
        levels     = int'(get("anode_cap_count"));
        if (levels < 2 || levels > TABLE) $fatal(1, "photodiode: %0d capacitance entries", levels);
        for (int k = 0; k < levels; k++) begin
            level[k]       = entry("anode_cap_v", k);
            capacitance[k] = entry("anode_cap_f", k);
        end
        charge_at[0] = 0.0;
        for (int k = 1; k < levels; k++) begin
            charge_at[k] = charge_at[k - 1]
                + 0.5 * (capacitance[k - 1] + capacitance[k]) * (level[k] - level[k - 1]);
        end
        anode   = 0.0;
        segment = 0;

        forever begin
            #(step * 1e9);
            shunt  = zero ? 1.0 / zero_ohm : 0.0;
            target = charge(anode) + step * photocurrent;
            volts  = anode;
            for (iteration = 0; iteration < ITERATIONS; iteration++) begin
                forward = saturation * $exp(volts / (emission * thermal));
                change  = (charge(volts) + step * (forward - saturation + shunt * volts) - target)
                          / (cap_here + step * (forward / (emission * thermal) + shunt));
                if (change > LIMIT) change = LIMIT;
                if (change < -LIMIT) change = -LIMIT;
                volts = volts - change;
                if (change < 1e-9 && change > -1e-9) break;
            end
            if (iteration == ITERATIONS) begin
                $fatal(1, "photodiode: no convergence at %g V, %g A", volts, photocurrent);
            end
            anode = volts;
        end
    end

endmodule
