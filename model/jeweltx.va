// Jeweltx figure model

`include "constants.vams"
`include "disciplines.vams"

module jeweltx(VDD, VSS, EN, RANGE, CODE0, CODE1, CODE2, CODE3, POUT, HD2, HD3);
    inout VDD, VSS;
    input EN, RANGE, CODE0, CODE1, CODE2, CODE3;
    output POUT, HD2, HD3;
    electrical VDD, VSS, EN, RANGE, CODE0, CODE1, CODE2, CODE3, POUT, HD2, HD3;

    // DC current of each group per half at the extraction point
    parameter real current0 = 0.58e-3 from [0:inf);     // A, group 0, one unit
    parameter real current1 = 1.16e-3 from [0:inf);     // A, group 1
    parameter real current2 = 2.32e-3 from [0:inf);     // A, group 2
    parameter real current3 = 4.64e-3 from [0:inf);     // A, group 3

    // Extraction point and the bias's dependence on it
    parameter real supply_nominal = 1.2 from (0:inf);   // V
    parameter real temp_nominal = 27 from [-273.15:inf); // degC
    parameter real vcas_nominal = 0.6 from [0:inf);     // V
    parameter real vcas_supply_slope = 0 ;             // V/V
    parameter real vcas_temp_slope = 0;                // V/K
    parameter real rtop_temp_coefficient = 0;          // 1/K, top resistor of the bias

    // Fundamental drain current over DC current of the same gates held high
    parameter real fundamental_ratio = 0.6 from [0:inf);

    // Load of each range at f0, antenna volts and drain volts per ampere of
    // fundamental drain current sunk in antiphase by the two halves
    parameter real antenna_high_real = 0;              // Ohm
    parameter real antenna_high_imag = 0;              // Ohm
    parameter real drain_high_real = 0;                // Ohm
    parameter real drain_high_imag = 0;                // Ohm
    parameter real antenna_low_real = 0;               // Ohm
    parameter real antenna_low_imag = 0;               // Ohm
    parameter real drain_low_real = 0;                 // Ohm
    parameter real drain_low_imag = 0;                 // Ohm

    // In-phase output conductance of one half at code 15, under the load's own swing
    parameter real conductance = 0 from [0:inf);       // S

    // LO, ahead of the bound on the on-time that uses it
    parameter real frequency = 2.44e9 from (0:inf);    // Hz

    // Second harmonic: one half's drain current, the load's rejection, the halves' differences
    parameter real branch_hd2 = -20;                   // dBc, second over fundamental of one half
    parameter real branch_hd2_phase = 0 from [-`M_PI:`M_PI]; // rad, phase of that second less twice the fundamental's
    parameter real rejection_high = 13;                // dB, load at 2f0 against f0, high range
    parameter real rejection_low = 13;                 // dB, low range
    parameter real skew = 0;                           // s, delay of the N half behind the P half, mean of its edges
    parameter real imbalance = 0 from (-1:inf);        // amplitude of the N half over the P half, less 1
    parameter real on_time_difference = 0 from (-0.25 / frequency:0.25 / frequency); // s, P half's on-time less the N half's

    // Third harmonic: one half's drain current and the load's rejection. The halves'
    // third harmonics are in antiphase, as their fundamentals are, so they add.
    parameter real branch_hd3 = -15;                   // dBc, third over fundamental of one half
    parameter real rejection3_high = 20;               // dB, load at 3f0 against f0, high range
    parameter real rejection3_low = 20;                // dB, low range

    parameter real antenna_resistance = 50 from (0:inf); // Ohm
    parameter real power_floor = 1e-21 from (0:inf);   // W, floor of every logarithm (-180 dBm)

    real supply, threshold, enable, high;
    real bit0, bit1, bit2, bit3;
    real vcas, scale, current, full, drive;
    real antenna_real, antenna_imag, drain_real, drain_imag, rejection, rejection3;
    real g, load_real, load_imag, antenna_squared, power, pout;
    real ratio, phase, duty, weight, difference_real, difference_imag, common_real, common_imag;
    real rotated_real, rotated_imag, sum;

    analog begin
        // Read the pins as logic levels
        supply = V(VDD, VSS);
        threshold = supply / 2;
        enable = V(EN, VSS) > threshold ? 1 : 0;
        high = V(RANGE, VSS) > threshold ? 1 : 0;
        bit0 = V(CODE0, VSS) > threshold ? 1 : 0;
        bit1 = V(CODE1, VSS) > threshold ? 1 : 0;
        bit2 = V(CODE2, VSS) > threshold ? 1 : 0;
        bit3 = V(CODE3, VSS) > threshold ? 1 : 0;

        // Scale the group currents with the bias: I ~ (VDD - VCAS) / Rtop
        vcas = vcas_nominal + vcas_supply_slope * (supply - supply_nominal)
            + vcas_temp_slope * ($temperature - `P_CELSIUS0 - temp_nominal);
        scale = max(supply - vcas, 0) / (supply_nominal - vcas_nominal)
            / (1 + rtop_temp_coefficient * ($temperature - `P_CELSIUS0 - temp_nominal));

        // Sum the groups that the code turns on
        current = enable * scale * (bit0 * current0 + bit1 * current1 + bit2 * current2 + bit3 * current3);
        full = scale * (current0 + current1 + current2 + current3);
        drive = fundamental_ratio * current;

        // Pick the load of the range
        antenna_real = high ? antenna_high_real : antenna_low_real;
        antenna_imag = high ? antenna_high_imag : antenna_low_imag;
        drain_real = high ? drain_high_real : drain_low_real;
        drain_imag = high ? drain_high_imag : drain_low_imag;
        rejection = high ? rejection_high : rejection_low;
        rejection3 = high ? rejection3_high : rejection3_low;

        // Put the on units' conductance across the drains: Vant = Za I1 / (1 + g Zd)
        g = full > 0 ? conductance * current / full : 0;
        load_real = 1 + g * drain_real;
        load_imag = g * drain_imag;
        antenna_squared = drive * drive * (antenna_real * antenna_real + antenna_imag * antenna_imag)
            / (load_real * load_real + load_imag * load_imag);

        // Antenna power in dBm
        power = antenna_squared / (2 * antenna_resistance);
        pout = 10 * log(max(power, power_floor) / 1e-3);

        // Second harmonic of the halves over one half's c exp(j phi), squared:
        // |1 - K exp(-j 2 w skew) - (pi D / 2c) exp(-j phi) (1 + K exp(-j 2 w skew))|^2 / 4.
        // The N half is the P half delayed by the skew and scaled by K = 1 + imbalance. A P half
        // longer by D of the period has (pi / 2) D less second over fundamental and the N half
        // as much more, as rectangular currents give.
        ratio = pow(10, branch_hd2 / 20);
        phase = 2 * `M_TWO_PI * frequency * skew;
        duty = on_time_difference * frequency;
        weight = `M_PI * duty / (2 * ratio);
        difference_real = 1 - (1 + imbalance) * cos(phase);
        difference_imag = (1 + imbalance) * sin(phase);
        common_real = 1 + (1 + imbalance) * cos(phase);
        common_imag = -(1 + imbalance) * sin(phase);
        rotated_real = common_real * cos(branch_hd2_phase) + common_imag * sin(branch_hd2_phase);
        rotated_imag = common_imag * cos(branch_hd2_phase) - common_real * sin(branch_hd2_phase);
        sum = pow(difference_real - weight * rotated_real, 2) + pow(difference_imag - weight * rotated_imag, 2);

        V(POUT, VSS) <+ pout;
        V(HD2, VSS) <+ pout + branch_hd2 - rejection + 10 * log(max(sum / 4, power_floor / 1e-3));

        // Third harmonic: the carrier, one half's third over its fundamental, the load at 3f0.
        // Its only logarithm is the carrier's, floored above.
        V(HD3, VSS) <+ pout + branch_hd3 - rejection3;
    end
endmodule
