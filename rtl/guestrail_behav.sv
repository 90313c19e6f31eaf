// -----------------------------------------------------------------------------
// guestrail_behav.sv  behavioural model of the regulator's window outputs
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module guestrail_behav #(
    // output and load
    parameter real VREF        = 1.2,       // V
    parameter real GAIN        = 1.5,       // VOUT / VREF
    parameter real ROUT_OHM    = 0.1,       // load regulation
    parameter real LOAD_MA     = 10.0,      // switched test load
    parameter real T_EDGE_NS   = 500.0,     // test load current edge

    // start-up and load steps
    parameter real T_START_NS  = 9000.0,    // EN to VOUT at its level
    parameter real DIP_V       = 0.025,     // load-on transient before recovery
    parameter real PEAK_V      = 0.025,     // load-off transient before recovery
    parameter real T_SETTLE_NS = 1000.0,    // recovery time constant

    // window comparator
    parameter real UV_TAP      = 0.7168,    // UV below VREF / UV_TAP (1.674 V)
    parameter real OV_TAP      = 0.6231,    // OV above VREF / OV_TAP (1.926 V)
    parameter real T_COMP_NS   = 1000.0,    // comparator response
    parameter bit  BIAS_GOOD   = 1'b1,

    parameter real T_STEP_NS   = 10.0       // update step of VOUT
) (
    input  logic en,
    input  logic load_on,
    output logic pg,
    output logic uv,
    output logic ov
);

    real  vout      = 0.0;
    real  iload_ma  = 0.0;
    real  deviation = 0.0;                  // load transient, recovering
    real  step_v    = 0.0;                  // signed size of the last load transient
    real  t_enable  = 0.0;
    real  t_edge    = -1.0e9;
    logic uv_raw, ov_raw;
    logic uv_cmp    = 1'b1;
    logic ov_cmp    = 1'b0;

    wire active = (en === 1'b1) && BIAS_GOOD;

    // enable and load edges
    always @(posedge active) t_enable = $realtime;

    always @(load_on) begin
        t_edge = $realtime;
        step_v = (load_on === 1'b1) ? -DIP_V : PEAK_V;
    end

    // output voltage
    always #(T_STEP_NS) begin : update
        real ramp, target;

        if (load_on === 1'b1) iload_ma = iload_ma + LOAD_MA * T_STEP_NS / T_EDGE_NS;
        else                  iload_ma = iload_ma - LOAD_MA * T_STEP_NS / T_EDGE_NS;
        if (iload_ma > LOAD_MA) iload_ma = LOAD_MA;
        if (iload_ma < 0.0)     iload_ma = 0.0;

        if ($realtime - t_edge < T_EDGE_NS)
            deviation = deviation + step_v * T_STEP_NS / T_EDGE_NS;
        deviation = deviation * $exp(-T_STEP_NS / T_SETTLE_NS);

        if (!active) begin
            vout      = 0.0;
            deviation = 0.0;
        end else begin
            ramp   = ($realtime - t_enable) / T_START_NS;
            target = VREF * GAIN - ROUT_OHM * iload_ma * 1.0e-3;
            vout   = ((ramp < 1.0) ? target * ramp : target) + deviation;
        end
    end

    // window comparator
    assign uv_raw = vout < VREF / UV_TAP;
    assign ov_raw = vout > VREF / OV_TAP;

    always @(uv_raw) uv_cmp <= #(T_COMP_NS) uv_raw;
    always @(ov_raw) ov_cmp <= #(T_COMP_NS) ov_raw;

    // The output stage forces the disabled state while EN or bias-good is low.
    assign pg = active & ~uv_cmp & ~ov_cmp;
    assign uv = ~active | uv_cmp;
    assign ov = active & ov_cmp;

endmodule
