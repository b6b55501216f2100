// Charge preamplifier: charge on Cf with the feedback unit's own current, gain compression and rise.

`timescale 1ns / 1ps

module preamp_model #(
    parameter real   STEP = 4e-9                // s, one update of the channel
) (
    input  logic step,
    input  real  detector_current,              // A, signal charge leaving the input, leakage excluded
    input  logic inject,
    output real  pa
);

    import channel_model_parameters::*;

    real pa_rest;
    real tau_rise;
    real gain [3];                              // 1/Cf(q) = gain[0] + gain[1] q + gain[2] q^2
    real test_charge_rise;
    real test_charge_fall;
    real feedback_start, feedback_step;
    real feedback[];                            // A, Mf's current against pa less its rest level

    real charge = 0.0;                          // C, net signal charge on Cf
    real feedback_tau;                          // s, lag of Mf's channel
    real feedback_factor;
    real returned = 0.0;                        // A, what Mf returns, lagged
    real rise_factor;
    real slow_fraction;                         // share of pa's step that settles slowly
    real slow_factor;
    real fast = 0.0;                            // V, the two parts of the swing, each at full share
    real slow = 0.0;
    real test_charge = 0.0;                     // C, from inject's last edge, taken at the next update

    initial begin
        pa_rest          = scalar("preamp_pa_rest");
        tau_rise         = scalar("preamp_tau_rise");
        gain[0]          = scalar("preamp_gain0");
        gain[1]          = scalar("preamp_gain1");
        gain[2]          = scalar("preamp_gain2");
        test_charge_rise = scalar("preamp_test_charge_rise");
        test_charge_fall = scalar("preamp_test_charge_fall");
        read_table("preamp_feedback", feedback_start, feedback_step, feedback);
        feedback_tau     = scalar("preamp_feedback_tau");
        rise_factor = 1.0 - $exp(-STEP / tau_rise);
        slow_fraction = scalar("preamp_slow_fraction");
        slow_factor = 1.0 - $exp(-STEP / scalar("preamp_slow_tau"));
        feedback_factor = feedback_tau > 0.0 ? 1.0 - $exp(-STEP / feedback_tau) : 1.0;
        pa = pa_rest;
    end

    function automatic real feedback_current(input real swing);
        real position;
        int  k;
        position = (swing - feedback_start) / feedback_step;
        k = int'(position - 0.5);
        if (k < 0)
            k = 0;
        else if (k > feedback.size() - 2)
            k = feedback.size() - 2;
        return feedback[k] + (position - k) * (feedback[k + 1] - feedback[k]);
    endfunction

    // TEST INJECTION
    // Each edge of inject moves Cinj's bottom plate, so the fall sends the opposite charge.
    always @(posedge inject)
        test_charge = test_charge + test_charge_rise;

    always @(negedge inject)
        test_charge = test_charge + test_charge_fall;

    // CHARGE AND OUTPUT
    // Cf integrates the signal less what Mf returns at the present swing. The
    // amplifier's finite gain, which falls as pa nears the supply, is the
    // charge-dependent 1/Cf. Most of the step follows within one fast lag, and
    // the rest within a slow one, as the amplifier's inner nodes settle.
    always @(posedge step) begin
        real swing;
        real target;
        swing  = pa - pa_rest;
        returned = returned + feedback_factor * (feedback_current(swing) - returned);
        charge = charge + test_charge + STEP * (detector_current - returned);
        test_charge = 0.0;
        target = charge * (gain[0] + charge * (gain[1] + charge * gain[2]));
        fast = fast + rise_factor * (target - fast);
        slow = slow + slow_factor * (target - slow);
        pa <= pa_rest + (1.0 - slow_fraction) * fast + slow_fraction * slow;
    end

endmodule
