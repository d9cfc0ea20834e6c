// Spremo behavioural oscillator

`include "constants.vams"
`include "disciplines.vams"

module spremo_vco_va(vctrl, outp, outn);
    inout vctrl, outp, outn;
    electrical vctrl, outp, outn;
    electrical x, y;

    parameter real v0 = 0.55 from [0:inf);
    parameter real f0 = 5.76e9 from (0:inf);
    parameter real k1 = 518e6;
    parameter real k2 = 0.0;
    parameter real k3 = 0.0;
    parameter real amp = 0.8 from (0:inf);
    parameter real phase = 0.0;
    parameter real rout = 50.0 from (0:inf);
    // Amplitude settles about 0.6% high at 50 trap steps a cycle, whatever this rate, because of the step.
    parameter real regulation = 0.005 from [0:0.1];
    parameter real leak = 0.0;
    parameter real cin = 0.0 from [0:inf);

    real d, f, w, w0, r2;

    analog begin
        // tuning fit
        d = V(vctrl) - v0;
        f = f0 + k1*d + k2*d*d + k3*d*d*d;

        // Keep the frequency above a tenth of f0 so a fit driven far outside its window cannot stop the oscillator.
        f = max(f, 0.1*f0);
        w = `M_TWO_PI*f;
        w0 = `M_TWO_PI*f0;

        // Force the start state in the operating point. analysis("static") is false in the transient's own operating point under OSDI, so the time is tested instead.
        if ($abstime <= 0.0) begin
            I(x) <+ V(x) - cos(phase*`M_PI/180.0);
            I(y) <+ V(y) + sin(phase*`M_PI/180.0);
        end else begin
            r2 = V(x)*V(x) + V(y)*V(y);
            I(x) <+ ddt(V(x))/w0 - (w/w0)*V(y) - regulation*(w/w0)*(1.0 - r2)*V(x);
            I(y) <+ ddt(V(y))/w0 + (w/w0)*V(x) - regulation*(w/w0)*(1.0 - r2)*V(y);
        end

        // Load the control node as the varactor gates do, with their capacitance and their gate current.
        I(vctrl) <+ cin*ddt(V(vctrl)) - leak;

        // differential outputs
        I(outp) <+ (V(outp) - 0.5*amp*V(x))/rout;
        I(outn) <+ (V(outn) + 0.5*amp*V(x))/rout;
    end
endmodule
