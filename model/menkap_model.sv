// Real-number model of the Menkap capacitor DAC, its sampling and its comparator, in volts.
`timescale 1ns / 1ps
`include "menkap_weights.svh"

module menkap_model import menkap_weights::*; #(
    parameter int SEED = 1
) (
    input  logic             strobe,
    input  logic             sample,
    input  logic             reset_top,
    input  logic             drive,
    input  logic [STEPS-1:0] dac_p,
    input  logic [STEPS-1:0] dac_n,
    output logic             comp_p,
    output logic             comp_n
);

    localparam int PLATES = STEPS + 1;  // the dummy last
    localparam int FULL_SCALE = 1 << (CODE_BITS - 1);
    localparam real BOLTZMANN = 1.380649e-23;

    // ARRAY OF EACH HALF
    // Side 0 is the P half, side 1 the N half. A bottom plate's capacitor is a whole number of MIM
    // units to the top plate or to the bridge node. Strays are the extraction's other capacitance.
    real top_units     [2][PLATES];
    real bridge_units  [2][PLATES];
    real stray_top     [2][PLATES];  // farads, bottom plate to top plate
    real stray_bridge  [2][PLATES];  // farads, bottom plate to bridge node
    real bridge_cap    [2];          // units of the bridge capacitor
    real bridge_stray  [2];          // farads, bridge node to top plate besides the bridge
    real top_ground    [2];          // farads, top plate to every node held still
    real bridge_ground [2];          // farads, bridge node to every node held still

    // MISMATCH
    // A capacitor of n units on one part (the MSB side, the LSB side or the bridge) has a relative sigma of
    // sqrt(unit_sigma^2 / n + deviation^2): its units draw apart with the part's unit sigma, and a deviation
    // adds a relative sigma to every capacitor of the part, whatever its size. The unit normal of each
    // capacitor comes from a draw file (load_draws); all zero is the nominal array.
    real unit_farads = 1e-15;
    real unit_sigma_msb = 0.0, unit_sigma_lsb = 0.0, unit_sigma_bridge = 0.0;
    real deviation_msb = 0.0, deviation_lsb = 0.0, deviation_bridge = 0.0;
    real normal_top [2][PLATES];     // of each plate's capacitor to the top plate
    real normal_bridge [2][PLATES];  // of each plate's capacitor to the bridge node
    real normal_coupling [2];        // of the bridge capacitor

    // DRIVERS, SAMPLING AND COMPARATOR
    real vref = 1.2;
    real tau_ns = 0.0;         // a bottom plate settles exponentially to its driver's level
    real delay_ns = 0.0;       // from the logic edge to the start of that settling (a fit that can start early)
    real temperature = 300.0;  // kelvin, for the kT/C noise sampled on the top plate and bridge node
    bit  sampled_noise = 1'b0;
    real offset_v = 0.0;       // comparator offset: the input at which its decision flips
    real noise_v = 0.0;        // comparator noise, rms, referred to its input
    int  seed = SEED;          // noise draws

    // INPUT
    real vin_p = 0.0, vin_n = 0.0;  // differential halves about the input common mode

    // DRAWN NETWORK
    real to_top [2][PLATES], to_bridge [2][PLATES], coupling [2];
    real node_top [2], node_bridge [2];  // total capacitance on each node
    real determinant [2];                // of each half's capacitance matrix
    real share [2][PLATES];              // top-plate volts for one volt on each bottom plate
    real total_share [2];

    // Ideal until a network is loaded: each step's weight in units straight onto the top plate
    initial begin
        for (int side = 0; side < 2; side++) begin
            for (int plate = 0; plate < PLATES; plate++) begin
                top_units[side][plate] = plate < STEPS ? real'(WEIGHTS[WEIGHT_BITS*plate +: WEIGHT_BITS]) : 0.0;
                bridge_units[side][plate] = 0.0;
                stray_top[side][plate] = 0.0;
                stray_bridge[side][plate] = 0.0;
            end
            top_units[side][STEPS] = real'(FULL_SCALE) - weight_sum();
            bridge_cap[side] = 0.0;
            bridge_stray[side] = 0.0;
            top_ground[side] = 0.0;
            bridge_ground[side] = 0.0;
        end
        nominal();
        network();
    end

    function automatic real weight_sum();
        real sum = 0.0;
        for (int plate = 0; plate < STEPS; plate++) sum += real'(WEIGHTS[WEIGHT_BITS*plate +: WEIGHT_BITS]);
        return sum;
    endfunction

    // Noise: unit normal draws from the noise seed
    function automatic real noise_normal();
        return real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
    endfunction

    // A capacitor of units on one part, drawn by its unit normal
    function automatic real capacitor(input real units, input real part_sigma, input real deviation, input real normal);
        if (units == 0.0) return 0.0;
        return units * unit_farads * (1.0 + $sqrt(part_sigma * part_sigma / units + deviation * deviation) * normal);
    endfunction

    // Top-plate volts for a charge on the top plate and one on the bridge node of a half
    function automatic real top_from_charges(input int side, input real on_top, input real on_bridge);
        if (node_bridge[side] == 0.0) return on_top / node_top[side];
        return (node_bridge[side] * on_top + coupling[side] * on_bridge) / determinant[side];
    endfunction

    // MISMATCH DRAW AND NETWORK
    task automatic nominal();
        for (int side = 0; side < 2; side++) begin
            for (int plate = 0; plate < PLATES; plate++) begin
                normal_top[side][plate] = 0.0;
                normal_bridge[side][plate] = 0.0;
            end
            normal_coupling[side] = 0.0;
        end
    endtask

    // One volt on a bottom plate puts its capacitance's charge on its node.
    task automatic network();
        for (int side = 0; side < 2; side++) begin
            node_top[side] = top_ground[side];
            node_bridge[side] = bridge_ground[side];
            for (int plate = 0; plate < PLATES; plate++) begin
                to_top[side][plate] = capacitor(top_units[side][plate], unit_sigma_msb, deviation_msb, normal_top[side][plate])
                                      + stray_top[side][plate];
                to_bridge[side][plate] = capacitor(bridge_units[side][plate], unit_sigma_lsb, deviation_lsb, normal_bridge[side][plate])
                                         + stray_bridge[side][plate];
                node_top[side] += to_top[side][plate];
                node_bridge[side] += to_bridge[side][plate];
            end
            coupling[side] = capacitor(bridge_cap[side], unit_sigma_bridge, deviation_bridge, normal_coupling[side]) + bridge_stray[side];
            node_top[side] += coupling[side];
            node_bridge[side] += coupling[side];
            determinant[side] = node_top[side] * node_bridge[side] - coupling[side] * coupling[side];
            for (int plate = 0; plate < PLATES; plate++)
                share[side][plate] = top_from_charges(side, to_top[side][plate], to_bridge[side][plate]);
            total_share[side] = attenuation(side);
        end
    endtask

    // The MIM capacitance, in units, that the network holds for each plate's capacitor and for the bridge
    // (its strays taken off again)
    function automatic real drawn_units(input int side, input int part, input int plate);
        case (part)
            0: return (to_top[side][plate] - stray_top[side][plate]) / unit_farads;
            1: return (to_bridge[side][plate] - stray_bridge[side][plate]) / unit_farads;
            default: return (coupling[side] - bridge_stray[side]) / unit_farads;
        endcase
    endfunction

    // Weight of an MSB-side unit over an LSB-side unit, from the first plate of each side
    function automatic real ratio(input int side);
        int msb = -1, lsb = -1;
        for (int plate = PLATES - 1; plate >= 0; plate--) begin
            if (top_units[side][plate] > 0.0) msb = plate;
            if (bridge_units[side][plate] > 0.0) lsb = plate;
        end
        if (msb < 0 || lsb < 0) return 0.0;
        return (share[side][msb] / top_units[side][msb]) / (share[side][lsb] / bridge_units[side][lsb]);
    endfunction

    function automatic real attenuation(input int side);
        real sum = 0.0;
        for (int plate = 0; plate < PLATES; plate++) sum += share[side][plate];
        return sum;
    endfunction

    // PARAMETER FILE
    // One "name value" line for each figure, in this order, then each half: its plates
    // ("plate index top_units bridge_units stray_top stray_bridge") and its bridge and node loads.
    function automatic real value_of(input int file, input string name);
        string found;
        real figure;
        if ($fscanf(file, "%s %f", found, figure) != 2 || found != name) $fatal(1, "the model's parameters lack %s", name);
        return figure;
    endfunction

    task automatic load(input string path);
        int file, index;
        real units_top, units_bridge, farads_top, farads_bridge;
        string word;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "can't read %s", path);
        vref = value_of(file, "vref");
        tau_ns = value_of(file, "tau_ns");
        delay_ns = value_of(file, "delay_ns");
        temperature = value_of(file, "temperature");
        sampled_noise = value_of(file, "sampled_noise") != 0.0;
        offset_v = value_of(file, "offset_v");
        noise_v = value_of(file, "noise_v");
        unit_farads = value_of(file, "unit_farads");
        unit_sigma_msb = value_of(file, "unit_sigma_msb");
        unit_sigma_lsb = value_of(file, "unit_sigma_lsb");
        unit_sigma_bridge = value_of(file, "unit_sigma_bridge");
        deviation_msb = value_of(file, "deviation_msb");
        deviation_lsb = value_of(file, "deviation_lsb");
        deviation_bridge = value_of(file, "deviation_bridge");
        for (int side = 0; side < 2; side++) begin
            if ($fscanf(file, "%s %s", word, word) != 2) $fatal(1, "%s lacks half %0d", path, side);
            for (int plate = 0; plate < PLATES; plate++) begin
                if ($fscanf(file, "%s %d %f %f %f %f", word, index, units_top, units_bridge, farads_top, farads_bridge) != 6
                    || word != "plate" || index != plate)
                    $fatal(1, "%s lacks plate %0d of half %0d", path, plate, side);
                top_units[side][plate] = units_top;
                bridge_units[side][plate] = units_bridge;
                stray_top[side][plate] = farads_top;
                stray_bridge[side][plate] = farads_bridge;
            end
            bridge_cap[side] = value_of(file, "bridge_cap");
            bridge_stray[side] = value_of(file, "bridge_stray");
            top_ground[side] = value_of(file, "top_ground");
            bridge_ground[side] = value_of(file, "bridge_ground");
        end
        if ($fscanf(file, "%s", word) == 1) $fatal(1, "%s has more than the model reads: %s", path, word);
        $fclose(file);
        network();
    endtask

    // DRAW FILE
    // The unit normal of every capacitor, one "side part plate normal" line each: for each half (p, then n)
    // its plates' capacitors to the top plate ("top"), then to the bridge node ("bridge"), then the bridge
    // capacitor ("coupling", plate 0). The draws are made outside the model, independent of each other.
    task automatic load_draws(input string path);
        int file, index;
        string side_name, part, word, wanted_side, wanted_part;
        real normal;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "can't read %s", path);
        for (int side = 0; side < 2; side++)
            for (int kind = 0; kind < 3; kind++)
                for (int plate = 0; plate < (kind == 2 ? 1 : PLATES); plate++) begin
                    wanted_side = side == 0 ? "p" : "n";
                    case (kind)
                        0: wanted_part = "top";
                        1: wanted_part = "bridge";
                        default: wanted_part = "coupling";
                    endcase
                    if ($fscanf(file, "%s %s %d %f", side_name, part, index, normal) != 4
                        || side_name != wanted_side || part != wanted_part || index != plate)
                        $fatal(1, "%s lacks the draw of %s %s %0d", path, wanted_side, wanted_part, plate);
                    case (kind)
                        0: normal_top[side][plate] = normal;
                        1: normal_bridge[side][plate] = normal;
                        default: normal_coupling[side] = normal;
                    endcase
                end
        if ($fscanf(file, "%s", word) == 1) $fatal(1, "%s has more than the model reads: %s", path, word);
        $fclose(file);
        network();
    endtask

    // BOTTOM PLATES AND TOP PLATES
    // Each bottom plate follows the input while sample is high, moves towards its driver's level while
    // drive is high, and floats otherwise. Every plate settles with the same time constant, so each top
    // plate, a weighted sum of its plates, settles with it too. Every control edge restarts that settling
    // from where the top plate stands, so a step that has not settled carries its error into the next.
    real held [2][PLATES];  // bottom plates at the sampling instant
    real held_sum [2];      // their weighted sum
    real sampled [2];       // kT/C noise on each top plate
    real top_start [2], top_target [2];
    real since = 0.0;
    bit  tracking = 1'b0, driven = 1'b0;

    function automatic real input_of(input int side);
        return side == 0 ? vin_p : vin_n;
    endfunction

    function automatic real level_of(input int side, input int plate);
        if (plate == STEPS) return vref;
        return vref * real'(side == 0 ? dac_p[plate] : dac_n[plate]);
    endfunction

    function automatic real top_plate(input int side);
        real elapsed;
        if (tracking) return total_share[side] * input_of(side) - held_sum[side] + sampled[side];
        if (!driven) return top_start[side];
        elapsed = $realtime - since - delay_ns;
        if (tau_ns == 0.0 || elapsed > 50.0 * tau_ns) return top_target[side];
        if (elapsed <= 0.0) return top_start[side];
        return top_target[side] + (top_start[side] - top_target[side]) * $exp(-elapsed / tau_ns);
    endfunction

    initial begin
        for (int side = 0; side < 2; side++) begin
            for (int plate = 0; plate < PLATES; plate++) held[side][plate] = 0.0;
            held_sum[side] = 0.0;
            sampled[side] = 0.0;
            top_start[side] = 0.0;
            top_target[side] = 0.0;
        end
    end

    always @(dac_p or dac_n or drive or sample) begin
        top_start[0] = top_plate(0);
        top_start[1] = top_plate(1);
        top_target[0] = sampled[0] - held_sum[0] + share[0][STEPS] * vref;
        top_target[1] = sampled[1] - held_sum[1] + share[1][STEPS] * vref;
        for (int plate = 0; plate < STEPS; plate++) begin
            if (dac_p[plate]) top_target[0] += share[0][plate] * vref;
            if (dac_n[plate]) top_target[1] += share[1][plate] * vref;
        end
        since = $realtime;
        tracking = sample && !drive;
        driven = drive;
    end

    // SAMPLING
    // The top plates and bridge nodes open at the fall of reset_top, which fixes the charge of each half.
    // Each node keeps the thermal charge of its own switch, kT times its capacitance, and the two
    // charges spread over the half's capacitance matrix.
    always @(negedge reset_top) begin
        real charge_top, charge_bridge;
        for (int side = 0; side < 2; side++) begin
            held_sum[side] = 0.0;
            for (int plate = 0; plate < PLATES; plate++) begin
                held[side][plate] = tracking ? input_of(side) : driven ? level_of(side, plate) : held[side][plate];
                held_sum[side] += share[side][plate] * held[side][plate];
            end
            sampled[side] = 0.0;
            if (sampled_noise) begin
                charge_top = $sqrt(BOLTZMANN * temperature * node_top[side]) * noise_normal();
                charge_bridge = $sqrt(BOLTZMANN * temperature * node_bridge[side]) * noise_normal();
                sampled[side] = top_from_charges(side, charge_top, charge_bridge);
            end
            top_start[side] = top_plate(side);
        end
    end

    // rms of the sampled noise on one top plate
    function automatic real sampled_rms(input int side);
        real from_top, from_bridge;
        from_top = top_from_charges(side, 1.0, 0.0);
        from_bridge = top_from_charges(side, 0.0, 1.0);
        return $sqrt(BOLTZMANN * temperature * (node_top[side] * from_top * from_top + node_bridge[side] * from_bridge * from_bridge));
    endfunction

    // DECISION
    initial begin
        comp_p = 1'b0;
        comp_n = 1'b1;
    end

    always @(posedge strobe) begin
        real seen;
        seen = top_plate(0) - top_plate(1) - offset_v + noise_v * noise_normal();
        comp_p <= seen > 0.0;
        comp_n <= !(seen > 0.0);
    end

endmodule
