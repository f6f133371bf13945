// Real-number model of the first MDAC stage.
//
// The input is sampled on the falling edge of track with its sampled-charge noise, the six comparators decide on
// the rising edge of strobe against their thresholds and offsets, and while amplify is high the residue settles
// towards the charge balance of the flip-around array with each unit's own weight and the amplifier's gain at the
// output it drives. The value at the falling edge of amplify (the next stage must sample just ahead of it) has
// slewed and then followed a two-pole response for the time that amplify was high, and it is clipped at the
// amplifier's swing.
// Every number comes from a parameter file written from block runs (+model_parameters=FILE).

`timescale 1ns / 1ps

module mdac_model (
    input  real        vin,
    input  logic       track,
    input  logic       strobe,
    input  logic       amplify,
    input  logic [2:0] dp,
    input  logic [2:0] dn,
    output logic [5:0] dec,
    output real        residue,
    output real        common
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.14159265358979;
    localparam int GAIN_POINTS = 9;

    // Parameters from block runs
    real vref;                   // vrefp - vrefn at the pins
    real threshold [6];          // ladder taps, differential, lowest first
    real offset [6];             // comparator offsets against their taps
    real weight_p [4];           // unit capacitance over the mean feedback unit, unit 3 being the feedback one
    real weight_n [4];
    real parasitic;              // top-plate parasitic over the mean feedback unit
    real unit_farad;             // mean feedback unit, for the sampled charge
    real kelvin;
    real amplifier_noise;        // rms at the input, amplify phase
    real gain_output [GAIN_POINTS];   // differential outputs of the gain table, ascending
    real gain_db [GAIN_POINTS];       // signed open-loop gain there
    real inverse [GAIN_POINTS];       // 1/A there
    real unity_hz;               // loop gain's crossing at the array's own feedback factor
    real margin_deg;             // loop phase margin there
    real slew;                   // V/s, differential
    real swing;                  // largest differential output
    real common_mode;            // output common mode in amplify
    int  noise_on;
    longint unsigned state;

    real sampled;
    real target;
    realtime amplify_start;

    // Seeded draws
    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real u1;
        real u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // Parameter file
    string seen [$];

    function automatic bit found(input string name);
        foreach (seen[k])
            if (seen[k] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic load(input string path);
        int file;
        int count;
        int index;
        string name;
        real value;
        string required [$] = '{"vref", "parasitic", "unit_farad", "kelvin", "unity_hz", "margin_deg", "slew",
                                "swing", "common_mode", "noise_on", "seed"};

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "mdac_model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2) begin
                if ($feof(file))
                    break;
                $fatal(1, "mdac_model: unreadable line in %s", path);
            end
            seen.push_back(name);
            if (name == "vref") vref = value;
            else if (name == "parasitic") parasitic = value;
            else if (name == "unit_farad") unit_farad = value;
            else if (name == "kelvin") kelvin = value;
            else if (name == "amplifier_noise") amplifier_noise = value;
            else if (name == "unity_hz") unity_hz = value;
            else if (name == "margin_deg") margin_deg = value;
            else if (name == "slew") slew = value;
            else if (name == "swing") swing = value;
            else if (name == "common_mode") common_mode = value;
            else if (name == "noise_on") noise_on = int'(value);
            else if (name == "seed") state = longint'(value) + 64'h9e3779b97f4a7c15;
            else if ($sscanf(name, "threshold%d", index) == 1 && index >= 0 && index < 6) threshold[index] = value;
            else if ($sscanf(name, "offset%d", index) == 1 && index >= 0 && index < 6) offset[index] = value;
            else if ($sscanf(name, "weight_p%d", index) == 1 && index >= 0 && index < 4) weight_p[index] = value;
            else if ($sscanf(name, "weight_n%d", index) == 1 && index >= 0 && index < 4) weight_n[index] = value;
            else if ($sscanf(name, "gain_output%d", index) == 1 && index >= 0 && index < GAIN_POINTS)
                gain_output[index] = value;
            else if ($sscanf(name, "gain_db%d", index) == 1 && index >= 0 && index < GAIN_POINTS)
                gain_db[index] = value;
            else
                $fatal(1, "mdac_model: unknown parameter %s", name);
        end
        $fclose(file);

        if (noise_on != 0)
            required.push_back("amplifier_noise");
        foreach (required[k])
            if (!found(required[k]))
                $fatal(1, "mdac_model: parameter %s is missing", required[k]);
        for (int k = 0; k < 6; k++)
            if (!found($sformatf("threshold%0d", k)) || !found($sformatf("offset%0d", k)))
                $fatal(1, "mdac_model: threshold or offset %0d is missing", k);
        for (int k = 0; k < 4; k++)
            if (!found($sformatf("weight_p%0d", k)) || !found($sformatf("weight_n%0d", k)))
                $fatal(1, "mdac_model: weight %0d is missing", k);
        for (int k = 0; k < GAIN_POINTS; k++)
            if (!found($sformatf("gain_output%0d", k)) || !found($sformatf("gain_db%0d", k)))
                $fatal(1, "mdac_model: gain point %0d is missing", k);
        for (int k = 1; k < GAIN_POINTS; k++)
            if (gain_output[k] <= gain_output[k - 1])
                $fatal(1, "mdac_model: the gain table's outputs must rise");
        for (int k = 0; k < GAIN_POINTS; k++)
            if (gain_db[k] <= 0.0)
                $fatal(1, "mdac_model: the amplifier latches at %g V of output", gain_output[k]);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "mdac_model: no +model_parameters=FILE");
        load(path);
        for (int k = 0; k < GAIN_POINTS; k++)
            inverse[k] = 10.0 ** (-gain_db[k] / 20.0);
        dec = '0;
        residue = 0.0;
        common = common_mode;
    end

    // Open-loop gain at an output, linear in 1/A between the table's points and held beyond its ends
    function automatic real inverse_gain(input real output_v);
        int k;
        if (output_v <= gain_output[0])
            return inverse[0];
        if (output_v >= gain_output[GAIN_POINTS - 1])
            return inverse[GAIN_POINTS - 1];
        k = 0;
        while (output_v > gain_output[k + 1])
            k++;
        return inverse[k] + (inverse[k + 1] - inverse[k]) * (output_v - gain_output[k])
                            / (gain_output[k + 1] - gain_output[k]);
    endfunction

    // Differential input that holds the output at output_v: the integral of dv / A(v) from 0, which is exact
    // piece by piece because 1/A is linear between the points
    function automatic real input_error(input real output_v);
        real low;
        real high;
        real bound;
        real sum;
        low = (output_v < 0.0) ? output_v : 0.0;
        high = (output_v < 0.0) ? 0.0 : output_v;
        sum = 0.0;
        while (low < high) begin
            bound = high;
            for (int k = GAIN_POINTS - 1; k >= 0; k--)
                if (gain_output[k] > low && gain_output[k] < bound)
                    bound = gain_output[k];
            sum += 0.5 * (inverse_gain(low) + inverse_gain(bound)) * (bound - low);
            low = bound;
        end
        return (output_v < 0.0) ? -sum : sum;
    endfunction

    // Bottom-plate level of a DAC unit in phi2 against vcm, P side
    function automatic real dac_level(input int unit);
        if (dp[unit])
            return 0.5 * vref;
        if (dn[unit])
            return -0.5 * vref;
        return 0.0;
    endfunction

    // Settled residue from the charge balance of both arrays
    // Per side, C3 (vout - vcm) = sum Cj (vin - vcm) - sum Ci (Vi - vcm) + (sum Cj + Cp) x, with x the summing
    // node's error. Across the pair x is -vout / A(vout) in differential terms, so the output solves
    // C3 vout + (sum C + Cp) e(vout) = q with e(v) the integral of dv / A.
    function automatic real settled(input real sampled_v);
        real charge;
        real feedback;
        real total;
        real output_v;
        real error;
        real slope;
        charge = 0.0;
        total = parasitic;
        for (int j = 0; j < 4; j++) begin
            charge += 0.5 * (weight_p[j] + weight_n[j]) * sampled_v;
            total += 0.5 * (weight_p[j] + weight_n[j]);
        end
        for (int i = 0; i < 3; i++)
            charge -= (weight_p[i] + weight_n[i]) * dac_level(i);
        feedback = 0.5 * (weight_p[3] + weight_n[3]);

        // Newton on C3 v + T e(v) = q, where e(v) is monotonic and tiny
        output_v = charge / feedback;
        for (int k = 0; k < 4; k++) begin
            error = feedback * output_v + total * input_error(output_v) - charge;
            slope = feedback + total * inverse_gain(output_v);
            output_v -= error / slope;
        end
        return output_v;
    endfunction

    // Two-pole response to a unit step, the part still to go after a time t
    // The loop gain is wu / (s (1 + s / p2)), with wu and p2 set by the crossing and the phase margin there.
    function automatic real step_left(input real t);
        real crossing;
        real pole;
        real unity;
        real natural;
        real damping;
        real damped;
        real fast;
        real slow;
        crossing = 2.0 * PI * unity_hz;
        pole = crossing / $tan((90.0 - margin_deg) * PI / 180.0);
        unity = crossing * $sqrt(1.0 + (crossing / pole) ** 2);
        natural = $sqrt(unity * pole);
        damping = 0.5 * $sqrt(pole / unity);
        if (damping < 0.999) begin
            damped = natural * $sqrt(1.0 - damping * damping);
            return $exp(-damping * natural * t)
                   * ($cos(damped * t) + damping / $sqrt(1.0 - damping * damping) * $sin(damped * t));
        end
        if (damping < 1.001)
            return (1.0 + natural * t) * $exp(-natural * t);
        fast = -natural * (damping + $sqrt(damping * damping - 1.0));
        slow = -natural * (damping - $sqrt(damping * damping - 1.0));
        return (fast * $exp(slow * t) - slow * $exp(fast * t)) / (fast - slow);
    endfunction

    // Slewing, then the linear response over what remains, from the output's start at 0
    // The amplifier leaves slewing where the linear response would ask for less than the slew rate, that is
    // within slew / wu of the target.
    function automatic real settle(input real final_v, input real t);
        real crossing;
        real linear_span;
        real slewing_time;
        real distance;
        crossing = 2.0 * PI * unity_hz;
        linear_span = slew / crossing;
        distance = (final_v < 0.0) ? -final_v : final_v;
        if (distance <= linear_span)
            return final_v * (1.0 - step_left(t));
        slewing_time = (distance - linear_span) / slew;
        if (t <= slewing_time)
            return ((final_v < 0.0) ? -1.0 : 1.0) * slew * t;
        return final_v - ((final_v < 0.0) ? -1.0 : 1.0) * linear_span * step_left(t - slewing_time);
    endfunction

    function automatic real clip(input real output_v);
        if (output_v > swing)
            return swing;
        if (output_v < -swing)
            return -swing;
        return output_v;
    endfunction

    // Sampling with the sampled charge's noise, 2kT (C + Cp) / C^2 across the pair, and the amplifier's
    always @(negedge track) begin
        real capacitance;
        real sigma;
        sampled = vin;
        if (noise_on != 0) begin
            capacitance = 0.0;
            for (int j = 0; j < 4; j++)
                capacitance += 0.5 * (weight_p[j] + weight_n[j]) * unit_farad;
            sigma = $sqrt(2.0 * BOLTZMANN * kelvin * (capacitance + parasitic * unit_farad)) / capacitance;
            sampled += sigma * normal() + amplifier_noise * normal();
        end
    end

    // Sub-ADC
    always @(posedge strobe) begin
        for (int k = 0; k < 6; k++)
            dec[k] <= (vin > threshold[k] + offset[k]);
    end

    // Amplify phase
    always @(posedge amplify) begin
        amplify_start = $realtime;
        target = settled(sampled);
    end

    always @(negedge amplify) begin
        residue = clip(settle(target, ($realtime - amplify_start) * 1e-9));
        common = common_mode;
    end

    // Outputs held at vcm in phi1
    always @(posedge track)
        residue = 0.0;

endmodule
