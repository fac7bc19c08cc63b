// The analog loop, event by event: the reference and its divide-by-2, the ring's phase, the filter's two
// states, the sampler and pulser, the divider, the PFD with its dead zone and sticky flags, and the pump.
// Between events the filter is solved exactly for constant currents and the ring's phase is integrated by
// Simpson's rule over short steps; events are the reference edges, the pulse's ends, the divider's edges
// (found where the ring's phase reaches its count) and the PFD's and dead zone's edges. A Logic drives the
// codes and is clocked at every reference and divider edge.
#pragma once
#include <cmath>
#include <cstdint>
#include <functional>
#include <queue>
#include <vector>

#include "tables.h"

namespace blu {

struct Codes {                     // blu_ctrl's outputs that reach the analog blocks
    unsigned band = 8, pw = 3, nsel = 4;
    bool pul_en = false, hold = true, div_rst = true, pfd_rst = true, narrow = true, dz_clr = false;
};

class Logic {                      // the loop's controller: blu_ctrl, or a fixed set of codes
public:
    virtual ~Logic() = default;
    virtual void eval(bool ref_clk, bool div_clk, bool aup, bool adn) = 0;
    virtual Codes codes() const = 0;
};

class FixedLogic : public Logic {  // codes that never change (tests, open-loop studies)
public:
    Codes c;
    void eval(bool, bool, bool, bool) override {}
    Codes codes() const override { return c; }
};

class Loop {
public:
    Loop(const Tables& t, double f_ref, uint64_t seed, double v_start);
    void attach(Logic* l);                     // and evaluated once
    void run_until(double t_end);
    void run_ref_edges(int n, double t_max);   // until n more reference rising edges (or t_max)

    // disturbances
    double f_ref, f_ref_next;                  // f_ref_next takes over from the next edge
    int skip = 0;                              // reference rising edges still to drop
    bool ref_stopped = false;
    double ring_scale = 1, temp_drift = 0, force_hz = 0, div_extra = 0;
    double ref_delay = 0;                      // added to every reference edge (phase step)
    double ref_step_s = 0, ref_step_at = 1e9;  // added to the edges due at or after ref_step_at (nominal, s)
    double mod_amp = 0, mod_hz = 0, mod_t0 = 0;// reference edges moved by mod_amp sin(2 pi mod_hz (t - mod_t0))
    double iv_scale = 1, iz_scale = 1;         // pump currents and charges scaled, idle ones too (FLL sizing)
    bool pump_enable = true;

    // state and observation
    const Tables& tb;
    Codes c;                                   // the codes in force
    double t = 0;
    double phi = 0;                            // ring phase (cycles); an integer at a ring rising edge
    double vctl, vz;
    bool aup = false, adn = false;
    uint64_t k = 0;                            // reference edges so far (dropped ones included)
    double psi = 0;                            // ideal output phase N*k at the last edge (cycles)
    double tie_off = 0;                        // integer offset removed from the timing error
    bool tie_set = false;
    double t_last_ref = 0, t_last_nom = 0;     // actual and nominal time of the last reference edge
    double ph_last = 0;                        // ring phase at the last hold edge (VCO rad, -pi..pi)
    double e_last = 0;                         // output timing error at the last reference edge (s)
    uint64_t pump_events = 0;                  // dead-zone openings (upg or dng) since start
    uint64_t div_rises = 0;                    // div_out rising edges since start
    uint64_t div_count_last = 0;               // rises between the last release and re-assertion of div_rst
    double pfd_e = 0;                          // last paired divider edge minus reference/2 edge (s)
    double t_r2_last = -1, t_div_last = -1;
    double pump_on_time = 0;                   // total time with the pump on (s)
    unsigned N() const { return 16 + c.nsel; }
    double f_vco() const { return ring_f(vctl); }
    double ring_f(double v) const;
    bool r2() const { return r2_; }            // the reference divide-by-2 after the last edge
    void tie_zero();                           // restart the timing error's offset at the next edge
    void force_pump(int p) { pump_set(p); }    // pump up (+1), dn (-1) or idle (0) now; with the PFD held (tests)
    // the divider's next div_out rise at the ring's edge `edges` whole cycles from now, as a settled
    // frequency loop leaves its count (the lock on the step's tables, harness.h)
    void set_div_next(uint64_t edges) { div_target_ = std::floor(phi) + (double)edges; }

    std::function<void()> on_ref;              // after each reference rising edge is processed
    void eval_logic() { logic_eval(); }       // after a pin of the logic changed outside an edge

private:
    enum Ev { REF_RISE, REF_FALL, PUL_ON, PUL_OFF, R2_RISE, DIV_RISE, DIV_FALL, DZ_ON, DZ_FLAG };
    struct Event {
        double t;
        Ev e;
        uint64_t gen;
        uint64_t seq;
        bool operator>(const Event& o) const { return t != o.t ? t > o.t : seq > o.seq; }
    };
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> q_;
    uint64_t seq_ = 0;
    void push(double when, Ev e, uint64_t gen = 0) { q_.push({when, e, gen, seq_++}); }

    Logic* logic_ = nullptr;
    bool ref_clk_ = false, div_clk_ = false;
    double t_nom_next_;                        // nominal time of the next reference rising edge
    uint64_t refs_done_ = 0;

    // pulse
    double i_pul_ = 0, pul_pending_ = 0, pul_w_ = 0;
    // reference divide-by-2 and PFD
    bool r2_ = false;
    uint64_t pfd_rst_gen_ = 0;                 // r2 edges scheduled before a PFD reset are void
    int pfd_ = 0;                              // 0 idle, +1 up high, -1 dn high
    uint64_t pfd_gen_ = 0;
    int pump_ = 0;                             // +1 upg, -1 dng, 0 off
    double t_pump_on_ = 0;
    double v_on_ = 0, z_on_ = 0;               // vctl and the junction as the pump turned on
    uint64_t pump_gen_ = 0;                    // pump turn-ons, for the flag's minimum pulse
    // divider
    bool div_run_ = false;
    uint64_t div_gen_ = 0;
    uint64_t div_rises_at_release_ = 0;
    double div_target_ = 0;                    // ring phase of the next edge that makes div_out rise
    bool div_first_ = true;

    void advance(double t_end);                // integrate to t_end, or to an earlier divider crossing
    void step(double h);
    void logic_eval();
    void apply(const Codes& nc);
    void pfd_edge(int which);                  // +1 reference (r2), -1 divider
    void pump_set(int p);
    double flag_min(int p) const { return p > 0 ? tb.dz_flag_min_up : tb.dz_flag_min_dn; }
    double next_ref_time() const;
};

}  // namespace blu
