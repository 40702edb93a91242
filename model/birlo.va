// ----------------------------------------------------------------------------
// birlo.va   Behavioural model of the Birlo mixer
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module birlo(rfp, rfn, lop, lon, ifp, ifn);
    inout rfp, rfn, lop, lon, ifp, ifn;
    electrical rfp, rfn, lop, lon, ifp, ifn;
    electrical pole1, pole2, pole3;

    // RF input, pins to the termination and gate networks
    parameter real r_in     = 200.0  from (0:inf);
    parameter real c_in     = 0.0    from [0:inf);

    // RF transconductance and its cubic term, before commutation
    parameter real gm1      = 10e-3;
    parameter real gm3      = 0.0;

    // LO commutation, tanh of the differential LO over v_switch
    parameter real v_switch = 0.05   from (0:inf);

    // IF transimpedance and its three poles
    parameter real z_if     = 1000.0 exclude 0;
    parameter real f_pole1  = 300e6  from (0:inf);
    parameter real f_pole2  = 1e9    from (0:inf);
    parameter real f_pole3  = 1e9    from (0:inf);
    parameter real v_cm     = 0.5;

    // IF amplifier and buffer compression, cubic in the IF current
    parameter real z3       = 0.0;

    real v_rf, i_rf, commutation, i_if, i_chain, v_if;

    analog begin
        // input admittance
        v_rf = V(rfp, rfn);
        I(rfp, rfn) <+ v_rf / r_in + c_in * ddt(v_rf);

        // commutated RF current
        i_rf = gm1 * v_rf + gm3 * v_rf * v_rf * v_rf;
        commutation = tanh(V(lop, lon) / v_switch);
        i_if = i_rf * commutation;

        // three real IF poles on unit-resistance nodes
        I(pole1) <+ V(pole1) - z_if * i_if;
        I(pole1) <+ ddt(V(pole1)) / (2 * `M_PI * f_pole1);
        I(pole2) <+ V(pole2) - V(pole1);
        I(pole2) <+ ddt(V(pole2)) / (2 * `M_PI * f_pole2);
        I(pole3) <+ V(pole3) - V(pole2);
        I(pole3) <+ ddt(V(pole3)) / (2 * `M_PI * f_pole3);

        // IF chain compression
        // The cubic acts on the filtered current, so that the LO-harmonic
        // terms of i_if do not fold into the IF band as they would in the
        // raw product.
        i_chain = V(pole3) / z_if;
        v_if = z_if * i_chain + z3 * i_chain * i_chain * i_chain;

        // differential IF pins
        V(ifp) <+ v_cm + 0.5 * v_if;
        V(ifn) <+ v_cm - 0.5 * v_if;
    end
endmodule
