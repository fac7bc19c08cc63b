// Sim (sim.h): the loop of loop.h around the Verilated blu_ctrl.
#include "sim.h"

#include <stdexcept>

#include "Vblu_ctrl.h"
#include "loop.h"
#include "tables.h"
#include "verilated.h"

namespace blu {

namespace {
class VLogic : public Logic {
public:
    VerilatedContext ctx;
    Vblu_ctrl top{&ctx, "blu_ctrl"};
    void eval(bool ref_clk, bool div_clk, bool aup, bool adn) override {
        top.ref_clk = ref_clk;
        top.div_clk = div_clk;
        top.aup = aup;
        top.adn = adn;
        top.eval();
    }
    Codes codes() const override {
        Codes c;
        c.band = top.band;
        c.pw = top.pw;
        c.pul_en = top.pul_en;
        c.nsel = top.nsel;
        c.hold = top.hold;
        c.div_rst = top.div_rst;
        c.pfd_rst = top.pfd_rst;
        c.narrow = top.narrow;
        c.dz_clr = top.dz_clr;
        return c;
    }
};
}  // namespace

struct Sim::Impl {
    Tables tb;
    VLogic logic;
    Loop loop;
    Impl(const SimOptions& o)
        : tb(o.search_only ? load_search_tables(o.tables) : load_tables(o.tables)), loop(tb, o.f_ref, o.seed, o.v_start) {
        logic.top.rst_n = 0;
        logic.top.addr = 0;
        logic.top.wdata = 0;
        logic.top.we = 0;
        if (o.search_only) {
            // Verilated flops start at 0 and take an asynchronous reset only on a falling edge of their
            // reset, so until the first reference edge the outputs read 0 (band 0, PFD and divider
            // released). The search starts from the reset values, as the circuit does: both reset
            // synchronisers are clocked out of 0 and then reset, before time starts.
            logic.top.rst_n = 1;
            for (int i = 0; i < 2; ++i) {
                logic.eval(true, true, false, false);
                logic.eval(false, false, false, false);
            }
            logic.top.rst_n = 0;
        }
        loop.attach(&logic);
    }
};

Sim::Sim(const SimOptions& opt) : p_(new Impl(opt)) {}
Sim::~Sim() = default;

void Sim::set_rst_n(bool v) {
    p_->logic.top.rst_n = v;
    p_->loop.eval_logic();
}

void Sim::write_reg(unsigned addr, unsigned data) {
    auto& top = p_->logic.top;
    top.addr = addr & 31;
    top.wdata = data & 255;
    top.we = 1;
    p_->loop.run_ref_edges(1, p_->loop.t + 1e-6);
    top.we = 0;
    p_->loop.eval_logic();
}

unsigned Sim::read_reg(unsigned addr) {
    auto& top = p_->logic.top;
    top.addr = addr & 31;
    top.we = 0;
    p_->loop.run_ref_edges(1, p_->loop.t + 1e-6);
    return top.rdata;
}

unsigned Sim::peek_reg(unsigned addr) {
    auto& top = p_->logic.top;
    top.addr = addr & 31;
    top.we = 0;
    top.eval();
    return top.rdata;
}

void Sim::run(double seconds) { p_->loop.run_until(p_->loop.t + seconds); }
double Sim::now() const { return p_->loop.t; }

void Sim::set_f_ref(double hz) { p_->loop.f_ref_next = hz; }
void Sim::skip_ref_edges(int n) { p_->loop.skip += n; }
void Sim::stop_ref(bool stopped) { p_->loop.ref_stopped = stopped; }
void Sim::set_ring_scale(double k) { p_->loop.ring_scale = k; }
void Sim::force_ring_hz(double hz) { p_->loop.force_hz = hz; }
void Sim::set_div_delay(double s) { p_->loop.div_extra = s; }
void Sim::set_temp_drift(double frac) { p_->loop.temp_drift = frac; }

bool Sim::lock() const { return p_->logic.top.lock; }
bool Sim::cal_fail() const { return p_->logic.top.cal_fail; }
bool Sim::n_err() const { return p_->logic.top.n_err; }
unsigned Sim::state() const { return p_->logic.top.state; }
unsigned Sim::band() const { return p_->logic.top.band; }
unsigned Sim::pw() const { return p_->logic.top.pw; }
bool Sim::pul_en() const { return p_->logic.top.pul_en; }
bool Sim::narrow() const { return p_->logic.top.narrow; }
unsigned Sim::n() const { return 16 + p_->logic.top.nsel; }
double Sim::vctl() const { return p_->loop.vctl; }
double Sim::vz() const { return p_->loop.vz; }
double Sim::f_vco() const { return p_->loop.f_vco(); }
double Sim::tie() const { return p_->loop.e_last; }
double Sim::phase_error_rad() const { return p_->loop.ph_last; }

// additions
void Sim::set_ref_delay(double s) { p_->loop.ref_delay = s; }
void Sim::set_pump_scale(double iv, double iz) {
    p_->loop.iv_scale = iv;
    p_->loop.iz_scale = iz;
}
void Sim::run_ref_edges(int n) { p_->loop.run_ref_edges(n, p_->loop.t + (n + 1) * 1e-6); }
bool Sim::hold() const { return p_->logic.top.hold; }
bool Sim::div_rst() const { return p_->logic.top.div_rst; }
bool Sim::pfd_rst() const { return p_->logic.top.pfd_rst; }
bool Sim::aup() const { return p_->loop.aup; }
bool Sim::adn() const { return p_->loop.adn; }
unsigned long long Sim::pump_events() const { return p_->loop.pump_events; }
double Sim::t_last_ref() const { return p_->loop.t_last_ref; }
void Sim::tie_zero() { p_->loop.tie_zero(); }
Loop& Sim::loop() { return p_->loop; }
const Tables& Sim::tables() const { return p_->tb; }

}  // namespace blu
