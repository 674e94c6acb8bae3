// ALPIQ model bench
//
// Drives one channel model at one code and writes VOUT against time.
//   +fcode=N +qcode=N   codes (default 9 and 7)
//   +vdd=V              supply (default 1.2)
//   +settle_ns=T        time at rest before the input moves
//   +stop_ns=T          end of the run
//   +step_mv=A          input step of A mV at settle_ns, or
//   +sine_hz=F +sine_mvpp=A   a sine of A mVpp from settle_ns
//   +out=FILE           table of time in s and VOUT in V, one row a step from settle_ns
// benches/model.py runs it; STEP_NS (-P alpiq_channel_tb.STEP_NS=N) sets the time step.

module alpiq_channel_tb;
    timeunit 1ns;
    timeprecision 1ns;

    parameter int STEP_NS = 100;

    real vin, vcm, iref, vdd, vss, vout;
    logic [5:0] fcode;
    logic [3:0] qcode;

    alpiq_channel #(.STEP_NS(STEP_NS)) channel (
        .VIN(vin), .VCM(vcm), .IREF(iref), .VDD(vdd), .VSS(vss), .F(fcode), .Q(qcode), .VOUT(vout));

    integer code, file;
    longint settle_ns, stop_ns;
    real step_mv, sine_hz, sine_mvpp, time_s;
    string out;

    // Read the run
    initial begin
        if (!$value$plusargs("fcode=%d", code)) code = 9;
        fcode = code;
        if (!$value$plusargs("qcode=%d", code)) code = 7;
        qcode = code;
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.2;
        if (!$value$plusargs("settle_ns=%d", settle_ns)) settle_ns = 0;
        if (!$value$plusargs("stop_ns=%d", stop_ns)) begin
            $display("error: no +stop_ns");
            $finish;
        end
        if (!$value$plusargs("step_mv=%f", step_mv)) step_mv = 0.0;
        if (!$value$plusargs("sine_hz=%f", sine_hz)) sine_hz = 0.0;
        if (!$value$plusargs("sine_mvpp=%f", sine_mvpp)) sine_mvpp = 0.0;
        if (!$value$plusargs("out=%s", out)) begin
            $display("error: no +out");
            $finish;
        end
        vss = 0.0;
        vcm = vdd / 2.0;
        vin = vcm;
        iref = 50e-9;
        file = $fopen(out, "w");
        if (file == 0) begin
            $display("error: cannot write %s", out);
            $finish;
        end
    end

    // Drive the input and record the output
    // The input changes half a step before the model's step, so each step sees it.
    initial begin
        #(STEP_NS / 2);
        forever begin
            time_s = ($time - STEP_NS / 2) * 1e-9;
            if ($time >= settle_ns) begin
                if (sine_hz > 0.0)
                    vin = vcm + sine_mvpp * 0.5e-3 * $sin(2.0 * 3.14159265358979 * sine_hz * (time_s - settle_ns * 1e-9));
                else
                    vin = vcm + step_mv * 1e-3;
                $fdisplay(file, "%.9e %.12e", time_s, vout);
            end
            if ($time >= stop_ns) begin
                $fclose(file);
                $finish;
            end
            #(STEP_NS);
        end
    end
endmodule
