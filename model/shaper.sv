// CR-RC shaper: R1 and Cd into the virtual ground, Rsh and Csh in feedback, and the output's DC transfer.

`timescale 1ns / 1ps

module shaper_model #(
    parameter real   STEP = 4e-9
) (
    input  logic       step,
    input  real        pa,
    input  real        array_current,           // A, from the pole-zero units
    input  logic [1:0] tsel,
    input  logic [1:0] gsel,
    output real        out
);

    import channel_model_parameters::*;

    real pa_rest;
    real cd;
    real cy;                                    // F, all of y's capacitance, Cd's among it
    real r1 [4];                                // by tsel
    real rsh [4];                               // by tsel
    real csh [4];                               // by gsel
    real transfer_start [4], transfer_step [4];
    real transfer0[], transfer1[], transfer2[], transfer3[];    // V, out against the DC current into x

    real y;                                     // V, the node between R1 and Cd
    real drop = 0.0;                            // V, across Rsh and Csh, as if the feedback were linear

    initial begin
        string name;
        pa_rest = scalar("preamp_pa_rest");
        cd      = scalar("pole_zero_cd");
        cy      = scalar("shaper_y_capacitance");
        for (int k = 0; k < 4; k++) begin
            r1[k]  = scalar($sformatf("shaper_r1_tsel%0d", k));
            rsh[k] = scalar($sformatf("shaper_rsh_tsel%0d", k));
            csh[k] = scalar($sformatf("shaper_csh_gsel%0d", k));
        end
        read_table("shaper_transfer_tsel0", transfer_start[0], transfer_step[0], transfer0);
        read_table("shaper_transfer_tsel1", transfer_start[1], transfer_step[1], transfer1);
        read_table("shaper_transfer_tsel2", transfer_start[2], transfer_step[2], transfer2);
        read_table("shaper_transfer_tsel3", transfer_start[3], transfer_step[3], transfer3);
        y = pa_rest;
    end

    function automatic real transfer(input int setting, input real current);
        real position;
        real low, high;
        int  k;
        int  size;
        position = (current - transfer_start[setting]) / transfer_step[setting];
        size = setting == 0 ? transfer0.size() : setting == 1 ? transfer1.size()
             : setting == 2 ? transfer2.size() : transfer3.size();
        k = int'(position - 0.5);
        if (k < 0)
            k = 0;
        else if (k > size - 2)
            k = size - 2;
        case (setting)
            0:       begin low = transfer0[k]; high = transfer0[k + 1]; end
            1:       begin low = transfer1[k]; high = transfer1[k + 1]; end
            2:       begin low = transfer2[k]; high = transfer2[k + 1]; end
            default: begin low = transfer3[k]; high = transfer3[k + 1]; end
        endcase
        return low + (position - k) * (high - low);
    endfunction

    // NETWORK
    // The summing node stays at vref, so R1 Cd and Rsh Csh are two separate
    // first-order sections. Of R1's current, Cd's share of y's capacitance
    // reaches the summing node. The amplifier's own nonlinearity, and Rsh's, are
    // read from the DC transfer at the current that the feedback carries.
    always @(posedge step) begin
        int  t;
        int  g;
        real r1_current;
        t = $isunknown(tsel) ? 1 : tsel;
        g = $isunknown(gsel) ? 1 : gsel;
        r1_current = (pa - y) / r1[t];
        y    = y + STEP * r1_current / cy;
        drop = drop + STEP * (r1_current * cd / cy + array_current - drop / rsh[t]) / csh[g];
        out <= transfer(t, drop / rsh[t]);
    end

endmodule
