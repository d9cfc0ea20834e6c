// Spremo behavioural oscillator
//
// The phase is integrated, not the waveform: node p holds the phase in cycles less f0*t, so it stays a few
// cycles at most and the solver's relative tolerances act on a small number. The output is a cosine of
// f0*t + V(p). The trapezoidal rule integrates the slowly moving frequency exactly enough at any step,
// so the run needs only enough steps a cycle for the divider's slicer to see every crossing, where a
// harmonic oscillator built from ddt() needed 50 to hold its frequency and amplitude.
// OpenVAF mis-compiles idtmod and cross, so the phase is a node with a ddt() and no modulo is taken.

`include "constants.vams"
`include "disciplines.vams"

module spremo_vco_va(vctrl, outp, outn, div);
    inout vctrl, outp, outn, div;
    electrical vctrl, outp, outn, div;
    electrical p;

    parameter real v0 = 0.55 from [0:inf);
    parameter real f0 = 5.76e9 from (0:inf);
    parameter real k1 = 518e6;
    parameter real k2 = 0.0;
    parameter real k3 = 0.0;
    parameter real amp = 0.8 from (0:inf);
    parameter real phase = 0.0;
    parameter real rout = 50.0 from (0:inf);
    parameter real leak = 0.0;
    parameter real cin = 0.0 from [0:inf);
    parameter integer ratio = 24 from [1:inf);
    parameter integer count0 = 0 from [0:inf);
    parameter real resolution = 0.0 from [0:inf);
    parameter real fine_from = 0.0;
    parameter real fine_to = 0.0;
    parameter real fine_step = 1.0 from (0:inf);

    real d, f, cycles, counted, angle, rate, elapsed, bound;

    analog begin
        // tuning fit
        d = V(vctrl) - v0;
        f = f0 + k1*d + k2*d*d + k3*d*d*d;

        // Keep the frequency above a tenth of f0 so a fit driven far outside its window cannot stop the oscillator.
        f = max(f, 0.1*f0);

        // Hold the phase at zero in the operating point. analysis("static") is false in the transient's own
        // operating point under OSDI, so the time is tested instead.
        if ($abstime <= 0.0) begin
            I(p) <+ V(p);
        end else begin
            I(p) <+ (ddt(V(p)) - (f - f0))/f0;
        end
        cycles = f0*$abstime + V(p) + phase/360.0;

        // Load the control node as the varactor gates do, with their capacitance and their gate current.
        I(vctrl) <+ cin*ddt(V(vctrl)) - leak;

        // differential outputs
        I(outp) <+ (V(outp) - 0.5*amp*cos(`M_TWO_PI*cycles))/rout;
        I(outn) <+ (V(outn) + 0.5*amp*cos(`M_TWO_PI*cycles))/rout;

        // divided phase
        // div rises through zero on every counted rising crossing of the outputs, which fall at cycle counts
        // of k + 0.75. The first is number ((ratio - count0) mod ratio) + 1, as the XSPICE divider counts.
        counted = (ratio - count0) % ratio + 0.75;
        angle = `M_TWO_PI*(cycles - counted)/ratio;
        I(div) <+ (V(div) - sin(angle))/rout;

        // Halve the time step towards each rising crossing of div, down to the resolution, because an
        // XSPICE slicer on div fires only at the first time point after the crossing. A resolution of zero
        // leaves the step alone, for decks that count the outputs instead.
        rate = `M_TWO_PI*f/ratio;
        elapsed = atan2(sin(angle), cos(angle))/rate;
        bound = 1.0;
        if (resolution > 0.0 && elapsed < 0.0 && cos(angle) > 0.0) begin
            bound = max(resolution, -0.5*elapsed);
        end

        // Hold the step at fine_step from fine_from to fine_to after each counted crossing, where the deck
        // places the phase detector's and pump's pulses. There the step control alone moved the settled phase
        // error by up to 1 ps, which halving the coarse step did not show.
        if (elapsed >= 0.0 && elapsed < fine_from) begin
            bound = min(bound, max(fine_step, fine_from - elapsed));
        end
        if (elapsed >= fine_from && elapsed <= fine_to) begin
            bound = min(bound, fine_step);
        end
        $bound_step(bound);
    end
endmodule
