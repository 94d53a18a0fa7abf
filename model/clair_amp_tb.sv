// CLAIR model testbench

`timescale 1us / 1ns

`ifndef NOISE_ON
`define NOISE_ON 1
`endif
`ifndef SEED
`define SEED 1
`endif
`ifndef STEP_US
`define STEP_US 20.0
`endif

module clair_amp_tb;

    `include "clair_params.svh"

    localparam real STEP_US = `STEP_US;
    localparam real PI = 3.14159265358979;

    real inp, inn, vcm, out;
    logic [7:0] code;
    logic settle;

    clair_amp #(
        .GAIN(GAIN), .F_HP(F_HP), .F_LP(F_LP),
        .CM_MID(CM_MID), .CM_STEP(CM_STEP), .CM_QUADRATURE(CM_QUADRATURE), .F_CM(F_CM),
        .NOISE_WHITE(NOISE_WHITE), .NOISE_FLICKER(NOISE_FLICKER),
        .OUT_REST(OUT_REST), .SWING(SWING), .SWING_CENTRE(SWING_CENTRE),
        .AP_COUPLING(AP_COUPLING), .AP_CAPACITANCE(AP_CAPACITANCE), .PSEUDO_LEAK(PSEUDO_LEAK),
        .PSEUDO_SLOPE(PSEUDO_SLOPE), .PSEUDO_SCALE(PSEUDO_SCALE), .PSEUDO_VOLTAGE(PSEUDO_VOLTAGE),
        .NOISE_ON(`NOISE_ON), .SEED(`SEED), .STEP_US(STEP_US)
    ) dut (
        .inp(inp), .inn(inn), .vcm(vcm), .code(code), .settle(settle), .out(out)
    );

    // Stimulus
    real differential = 0.0;     // V peak of inp - inn
    real common = 0.0;           // V peak of the common mode
    real frequency = 10.0;       // Hz
    real impulse = 0.0;          // V, one step of inp - inn at impulse_s
    real impulse_s = 0.01;
    real step = 0.0;             // V, common-mode step at step_s
    real step_s = 0.3;
    integer probe_ap = 0;        // record ap - vx in place of out
    real wait_s = 0.1;           // before each record
    real record_s = 0.1;
    integer decimate = 1;
    integer start_code = 128;
    integer sweep = 0;           // record every code from start_code to 255 in turn
    string record_path = "record.txt";

    integer handle;
    longint step_index;

    // Inputs set before each step, out read after
    task automatic run(input real seconds, input integer write_code, input bit write);
        longint steps, impulse_index;
        real time_s, tone;
        steps = longint'(seconds / (STEP_US * 1e-6));
        impulse_index = longint'(impulse_s / (STEP_US * 1e-6));
        for (longint k = 0; k < steps; k++) begin
            step_index++;
            time_s = step_index * STEP_US * 1e-6;
            tone = $sin(2.0 * PI * frequency * time_s);
            inp = vcm + common * tone + 0.5 * differential * tone;
            inn = vcm + common * tone - 0.5 * differential * tone;
            if (time_s >= step_s) begin
                inp += step;
                inn += step;
            end
            if (impulse != 0.0 && step_index == impulse_index) begin
                inp += 0.5 * impulse;
                inn -= 0.5 * impulse;
            end
            #2;
            if (write && (k % decimate == 0))
                $fwrite(handle, "%0d %.9e %.9e\n", write_code, time_s,
                        probe_ap != 0 ? dut.ap_offset : out);
            #(STEP_US - 2.0);
        end
    endtask

    initial begin
        void'($value$plusargs("differential=%f", differential));
        void'($value$plusargs("common=%f", common));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("impulse=%f", impulse));
        void'($value$plusargs("impulse_s=%f", impulse_s));
        void'($value$plusargs("step=%f", step));
        void'($value$plusargs("step_s=%f", step_s));
        void'($value$plusargs("probe_ap=%d", probe_ap));
        void'($value$plusargs("wait_s=%f", wait_s));
        void'($value$plusargs("record_s=%f", record_s));
        void'($value$plusargs("decimate=%d", decimate));
        void'($value$plusargs("code=%d", start_code));
        void'($value$plusargs("sweep=%d", sweep));
        void'($value$plusargs("record=%s", record_path));

        handle = $fopen(record_path, "w");
        if (handle == 0) begin
            $display("clair_amp_tb: cannot open %s", record_path);
            $fatal(1);
        end

        vcm = 0.5;
        inp = vcm;
        inn = vcm;
        settle = 1'b0;
        code = start_code[7:0];
        step_index = 0;
        #(STEP_US - 1.0);

        if (sweep != 0) begin
            for (int value = start_code; value <= 255; value++) begin
                code = value[7:0];
                run(wait_s, value, 1'b0);
                run(record_s, value, 1'b1);
            end
        end else begin
            run(wait_s, start_code, 1'b0);
            run(record_s, start_code, 1'b1);
        end

        $fclose(handle);
        $display("clair_amp_tb: done");
        $finish;
    end

endmodule
