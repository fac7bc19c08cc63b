// The closed loop around the logic: the event-driven loop of loop.h (ring phase, filter, detector, pump,
// dead zone, dividers) clocking the Verilated blu_ctrl at every reference and divider edge. Bench model,
// bench agree and the logic's self-checking bench (tb/) all drive the loop through this class.
#pragma once
#include <cstdint>
#include <memory>
#include <string>

namespace blu {

struct SimOptions {
    std::string tables;      // folder of one corner's block tables (model/README.md); required
    double f_ref = 250e6;    // reference frequency at start (Hz)
    uint64_t seed = 1;       // fixed seed of any random start phase
    double v_start = 0;      // vctl and the Rz-Cz junction at start (V)
    bool search_only = false;// tables read by load_search_tables (the band search alone)
};

class Loop;
struct Tables;

class Sim {
public:
    // Loads the tables; throws std::runtime_error naming the file and line on a missing or garbled table.
    explicit Sim(const SimOptions& opt);
    ~Sim();

    // Pins of blu_ctrl driven by the bench.
    void set_rst_n(bool v);                      // asynchronous reset of blu_ctrl, active low
    void write_reg(unsigned addr, unsigned data);// one write on the ref-domain register port (one ref cycle)
    unsigned read_reg(unsigned addr);            // one read on the register port (one ref cycle)
    unsigned peek_reg(unsigned addr);            // rdata for addr now, without a clock (rdata is combinational)

    // Time.
    void run(double seconds);                    // advance simulated time by this much
    double now() const;                          // simulated time (s)

    // Disturbances.
    void set_f_ref(double hz);                   // the reference runs at this frequency from its next edge
    void skip_ref_edges(int n);                  // the next n reference rising edges are missing
    void stop_ref(bool stopped);                 // the reference stops (stays low) / starts again
    void set_ring_scale(double k);               // the ring's frequency table multiplied by k (k = 1: as measured)
    void force_ring_hz(double hz);               // hz > 0: the ring runs at hz whatever vctl; 0: released
    void set_div_delay(double s);                // extra delay of the divider's output edges (R1 sweep)
    void set_temp_drift(double frac);            // ring frequency multiplied by (1 + frac), for a warm-up (R7)

    // Observation: blu_ctrl's outputs and the loop's state.
    bool lock() const;
    bool cal_fail() const;                       // calibration failure flag
    bool n_err() const;                          // an N outside 16..20 was refused
    unsigned state() const;                      // blu_ctrl's sequencer state code (rtl/blu_ctrl.sv)
    unsigned band() const;
    unsigned pw() const;
    bool pul_en() const;
    bool narrow() const;
    unsigned n() const;                          // the N in force (16 + nsel)
    double vctl() const;                         // V
    double vz() const;                           // the Rz-Cz junction (V)
    double f_vco() const;                        // the ring's present frequency (Hz)
    double tie() const;                          // output timing error against N x f_ref, fitted offset removed (s)
    double phase_error_rad() const;              // the ring's phase at the last hold edge (VCO radians)

    // Additions.
    void set_ref_delay(double s);                // every later reference edge this much later (phase step)
    void set_pump_scale(double iv, double iz);   // the pump's vctl and junction currents scaled (FLL sizing)
    void run_ref_edges(int n);                   // advance through n reference rising edges
    bool hold() const;
    bool div_rst() const;
    bool pfd_rst() const;
    bool aup() const;                            // the dead zone's sticky flags
    bool adn() const;
    unsigned long long pump_events() const;      // dead-zone openings (the pump turned on) since start
    double t_last_ref() const;                   // time of the last reference rising edge (s)
    void tie_zero();                             // tie() restarts from its nearest whole VCO period
    Loop& loop();                                // the analog loop (model/loop.h)
    const Tables& tables() const;

private:
    struct Impl;
    std::unique_ptr<Impl> p_;
};

}  // namespace blu
