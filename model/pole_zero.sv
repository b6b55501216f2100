// Pole-zero array: the current of the fixed units and of the trimmed units into the summing node.

`timescale 1ns / 1ps

module pole_zero_model #(
    parameter real STEP = 4e-9
) (
    input  logic       step,
    input  real        pa,
    input  logic [4:0] trim,
    output real        current                  // A, into the shaper's summing node
);

    import channel_model_parameters::*;

    real pa_rest;
    real start, spacing;
    real fixed[];                               // A, code 0 against pa less its rest level
    real bit0[], bit1[], bit2[], bit3[], bit4[];    // A, what each trim bit adds
    real array[];                               // A, the present code's sum
    real tau;                                   // s, lag of the units' channel
    real coupling;                              // F, from pa into x
    real lag_factor;
    real lagged = 0.0;
    real pa_last;

    initial begin
        real bit_start, bit_spacing;
        pa_rest = scalar("preamp_pa_rest");
        read_table("pole_zero_fixed", start, spacing, fixed);
        read_table("pole_zero_bit0", bit_start, bit_spacing, bit0);
        read_table("pole_zero_bit1", bit_start, bit_spacing, bit1);
        read_table("pole_zero_bit2", bit_start, bit_spacing, bit2);
        read_table("pole_zero_bit3", bit_start, bit_spacing, bit3);
        read_table("pole_zero_bit4", bit_start, bit_spacing, bit4);
        if (bit_start != start || bit_spacing != spacing || bit4.size() != fixed.size())
            $fatal(1, "channel model: the pole-zero tables lie on different grids");
        tau      = scalar("pole_zero_tau");
        coupling = scalar("pole_zero_coupling");
        lag_factor = tau > 0.0 ? 1.0 - $exp(-STEP / tau) : 1.0;
        pa_last = pa_rest;
        array = new[fixed.size()];
        combine();
    end

    // CODE TO CONDUCTANCE
    // The steering switches move whole units, so the array is the sum of the
    // fixed units' table and the tables of the bits that are set.
    task automatic combine();
        for (int k = 0; k < fixed.size(); k++)
            array[k] = fixed[k] + (trim[0] === 1'b1 ? bit0[k] : 0.0)
                                + (trim[1] === 1'b1 ? bit1[k] : 0.0)
                                + (trim[2] === 1'b1 ? bit2[k] : 0.0)
                                + (trim[3] === 1'b1 ? bit3[k] : 0.0)
                                + (trim[4] === 1'b1 ? bit4[k] : 0.0);
    endtask

    always @(trim)
        if (array.size() > 0)
            combine();

    always @(posedge step) begin
        real position;
        int  k;
        position = (pa - pa_rest - start) / spacing;
        k = int'(position - 0.5);
        if (k < 0)
            k = 0;
        else if (k > array.size() - 2)
            k = array.size() - 2;
        // The units' channel is a distributed RC, taken as one lag on their DC current.
        lagged  = lagged + lag_factor * (array[k] + (position - k) * (array[k + 1] - array[k]) - lagged);
        current <= lagged + coupling * (pa - pa_last) / STEP;
        pa_last = pa;
    end

endmodule
