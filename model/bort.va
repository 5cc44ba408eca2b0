`include "disciplines.vams"

module bort(vin, vout, vref, req, out, vss);
    inout vin, vout, vref, req, out, vss;
    electrical vin, vout, vref, req, out, vss;
    electrical ramp, drive;

    // extracted per corner
    parameter real r = 825e3 from (0:inf);
    parameter real vos = 0 from (-0.1:0.1);
    parameter real c = 134e-15 from (0:inf);
    parameter real offset = 0 from (-0.2:0.2);
    parameter real delay = 2e-9 from (0:inf);
    parameter real rs = 0 from [0:inf);

    // edges of the continuous parts
    parameter real vlogic = 1.8 from (0:inf);
    parameter real vsharp = 1e-3 from (0:inf);
    parameter real share = 0.05 from (0:0.5);
    parameter real rreset = 3.7e3 from (0:inf);
    parameter real rout = 100 from (0:inf);

    real current, request, threshold, gate, target, tau;

    analog begin
        current = (V(vin, vss) - V(vout, vss) - vos)/r;
        request = 0.5*(1 + tanh((V(req, vss) - 0.5*vlogic)/(share*vlogic)));
        // the comparator sees the array through the series resistor, whose current flows between pulses too
        threshold = 0.5*(1 + tanh((V(ramp, vss) + current*rs - V(vref, vss) - offset)/vsharp));
        gate = 0.5*(1 + tanh((V(drive, vss) - 0.5)/share));
        target = request*(1 - threshold);
        tau = delay/ln(2);

        // ramp, charged while out is high, discharged while req is low
        // the picosiemens leak keeps the held ramp defined while both are off
        I(ramp, vss) <+ c*ddt(V(ramp, vss));
        I(ramp, vss) <+ -current*gate;
        I(ramp, vss) <+ V(ramp, vss)*(1 - request)/rreset;
        I(ramp, vss) <+ V(ramp, vss)*1e-12;

        // rc delay, drive in units of the output swing
        I(drive, vss) <+ tau*ddt(V(drive, vss));
        I(drive, vss) <+ V(drive, vss) - target;

        I(out, vss) <+ (V(out, vss) - V(vin, vss)*V(drive, vss))/rout;
    end
endmodule
