// Short tests of the jitter estimate (noise.h) with known answers; closes with "N passed, M failed".
// Synthetic noise tables are written under build/test-scratch/noise/ (run from model/).
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iterator>
#include <sys/wait.h>
#include <string>

#include "noise.h"

using namespace blu;

namespace {

int passed = 0, failed = 0;

void check(const std::string& name, bool ok, const std::string& detail = "") {
    std::printf("%s %s%s%s\n", ok ? "PASS" : "FAIL", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
    (ok ? passed : failed)++;
}

std::string fmt(const char* f, double a, double b = 0) {
    char s[200];
    std::snprintf(s, sizeof s, f, a, b);
    return s;
}

const std::string WORK = "build/test-scratch/noise";

// A table set: p1's ISF g(x) (rad/C) with n1 = p1 shifted by pi and vt flat at 0; one device "d1" at p1
// with white W and 1/f coefficient F at every bias point; the gm cell white with a 1 MHz corner.
void write_tables(const std::string& dir, std::function<double(double)> g, double W, double F, int nk = 24,
                  int nb = 24) {
    std::system(("mkdir -p " + dir).c_str());
    const double q = 1e-15;
    std::ofstream a(dir + "/isf.csv");
    a << "node,x_rad,q_c,dphi_rad\n";
    for (int k = 0; k < nk; ++k) {
        double x = 2 * M_PI * (k + 0.3) / nk;
        a << "p1," << x << "," << q << "," << g(x) * q << "\n";
        a << "p1x2," << x << "," << 2 * q << "," << g(x) * 2 * q << "\n";
        a << "n1," << x << "," << q << "," << g(x - M_PI) * q << "\n";
        a << "vt," << x << "," << q << ",0\n";
    }
    std::ofstream b(dir + "/ringnoise.csv");
    b << "node,x_rad,device,white_a2hz,flicker_a2\n";
    for (int j = 0; j < nb; ++j) {
        double x = 2 * M_PI * j / nb;
        b << "p1," << x << ",d1," << W << "," << F << "\n";
        for (const char* n : {"n1", "p2", "n2", "p3", "n3", "vt"}) b << n << "," << x << ",quiet,0,0\n";
    }
    std::ofstream c(dir + "/detnoise.csv");
    c << "f_hz,s_a2hz\n";
    for (double f = 1e3; f <= 1.001e9; f *= 10) c << f << "," << 2e-24 * (1 + 1e6 / f) << "\n";
    std::ofstream d(dir + "/noiseop.csv");
    d << "name,value\ncorner,tt\nf_osc_hz,4.5e9\ncap_p1_f,50e-15\nswing_p1_v,0.4\ngm_s,7e-5\nch_f,4e-15\n";
}

}  // namespace

int main() {
    std::system(("rm -rf " + WORK + " && mkdir -p " + WORK).c_str());
    const double qmax = 50e-15 * 0.4;

    // 1. A sinusoidal ISF with a white current source against the closed form (Hajimiri-Lee):
    //    L(f) = Gamma_rms^2 (i^2/df) / (8 pi^2 q_max^2 f^2); Gamma = 0.8 cos x + 0.1, so Gamma_rms^2 = 0.33
    {
        std::string d = WORK + "/white";
        const double W = 1e-22;
        write_tables(d, [&](double x) { return (0.8 * std::cos(x) + 0.1) / qmax; }, W, 0.0);
        RingNoise r = ring_noise(load_noise_tables(d));
        double want = 0.33 * W / (8 * M_PI * M_PI * qmax * qmax * 1e12);
        double got = r.L(1e6, r.f_osc);
        double db = 10 * std::log10(got / want);
        check("white source through a sinusoidal ISF: L(1 MHz) within 1 dB of the closed form", std::fabs(db) < 1,
              fmt("%.2f dB off", db));
        check("Gamma_rms and Gamma_dc of the sinusoidal ISF", std::fabs(r.gamma_rms - std::sqrt(0.33)) < 0.02 &&
              std::fabs(r.gamma_dc - 0.1) < 0.01, fmt("rms %.4f, dc %.4f", r.gamma_rms, r.gamma_dc));
        // the same ISF twice as large gives 6 dB more (catches a lost square)
        std::string d2 = WORK + "/white2";
        write_tables(d2, [&](double x) { return 2 * (0.8 * std::cos(x) + 0.1) / qmax; }, W, 0.0);
        RingNoise r2 = ring_noise(load_noise_tables(d2));
        double db2 = 10 * std::log10(r2.L(1e6, r2.f_osc) / got);
        check("twice the ISF: 6.0 dB more", std::fabs(db2 - 6.02) < 0.1, fmt("%.2f dB", db2));
        // at another carrier the ring's L scales as fc^2 (+1.94 dB at 5.0 GHz from 4.5 GHz)
        double dbc = 10 * std::log10(r.L(1e6, 5e9) / got);
        check("carrier scaling (5.0 / 4.5 GHz)^2", std::fabs(dbc - 0.915) < 0.01, fmt("%.3f dB", dbc));
    }

    // 2. A 1/f source: the 1/f^3 to 1/f^2 corner of L is the device's corner times (Gamma_dc / Gamma_rms)^2
    //    (Hajimiri-Lee): W = 1e-22, F = 1e-16 (device corner 1 MHz), Gamma = 0.8 cos x + 0.3:
    //    0.09 / (0.32 + 0.09) = 0.2195, 219.5 kHz
    {
        std::string d = WORK + "/flicker";
        write_tables(d, [&](double x) { return (0.8 * std::cos(x) + 0.3) / qmax; }, 1e-22, 1e-16);
        RingNoise r = ring_noise(load_noise_tables(d));
        double want = 1e6 * 0.09 / 0.41;
        check("1/f source: the phase-noise corner where the closed form puts it",
              std::fabs(r.corner_hz() / want - 1) < 0.03, fmt("%.4g Hz, closed form %.4g Hz", r.corner_hz(), want));
        // L at a tenth of the corner: 1/f^3 dominates, 10x the white part and 11x the corner's white part
        double fc = r.corner_hz();
        double ratio = r.L(fc / 10, r.f_osc) / (r.a_w / (fc * fc / 100));
        check("below the corner L rises as 1/f^3", std::fabs(ratio - 11) < 0.01, fmt("%.3f", ratio));
    }

    // 3. The gm cell's fit: 2e-24 (1 + 1 MHz / f) gives a 1 MHz corner
    {
        DetNoise dn = det_noise(load_noise_tables(WORK + "/white"));
        check("gm cell's noise: white and 1/f fitted", std::fabs(dn.s_w / 2e-24 - 1) < 1e-3 &&
              std::fabs(dn.corner_hz() / 1e6 - 1) < 1e-3, fmt("s_w %.4g, corner %.4g Hz", dn.s_w, dn.corner_hz()));
    }

    // 4. The loop: a flat ring noise is high-passed, a flat reference low-passed with N^2
    {
        std::string d = WORK + "/white";
        NoiseTables nt = load_noise_tables(d);
        RingNoise rn = ring_noise(nt);
        DetNoise dn = det_noise(nt);
        LoopPoint lp;
        lp.n = 18, lp.f_ref = 250e6, lp.kq = -1.14e-15, lp.kv = 1.5e9, lp.rz = 12.5e3, lp.cz = 5.5e-12;
        lp.cp = 110e-15, lp.w = 34e-12, lp.delay = 70e-12;
        double o[4];
        loop_terms(lp, rn, dn, -150, 1e4, o);
        double ref_db = 10 * std::log10(o[3]);
        check("reference at 10 kHz: -150 dBc/Hz + 20 log 18", std::fabs(ref_db - (-150 + 20 * std::log10(18.0))) < 0.05,
              fmt("%.2f dBc/Hz", ref_db));
        check("ring at 10 kHz suppressed by the loop", o[0] < 1e-3 * rn.L(1e4, 4.5e9), fmt("%.3g", o[0] / rn.L(1e4, 4.5e9)));
        loop_terms(lp, rn, dn, -150, 1e9, o);
        check("ring at 1 GHz passes", std::fabs(o[0] / rn.L(1e9, 4.5e9) - 1) < 0.05, fmt("%.3f", o[0] / rn.L(1e9, 4.5e9)));
        // reference alone, flat, through a loop much wider than the band: jitter = sqrt(2 L N^2 (f2 - f1)) / (2 pi fc)
        LoopPoint wide = lp;
        wide.kq *= 1e3;
        wide.delay = 0;
        Jitter j = loop_jitter(wide, rn, dn, -150, 1e4, 1e8);
        double want = std::sqrt(2 * 1e-15 * 18 * 18 * (1e8 - 1e4)) / (2 * M_PI * 18 * 250e6) * 1e12;
        check("flat reference through a wide loop: the closed-form jitter", std::fabs(j.ref_ps / want - 1) < 0.02,
              fmt("%.4f ps, closed form %.4f ps", j.ref_ps, want));
    }

    // 5. Missing or garbled tables fail
    {
        auto fails = [](const std::string& d) {
            try {
                load_noise_tables(d);
            } catch (const std::exception&) {
                return true;
            }
            return false;
        };
        std::string d = WORK + "/bad";
        write_tables(d, [](double x) { return std::cos(x) * 1e13; }, 1e-22, 0.0);
        check("complete synthetic tables load", !fails(d));
        std::remove((d + "/ringnoise.csv").c_str());
        check("missing ringnoise.csv fails", fails(d));
        write_tables(d, [](double x) { return std::cos(x) * 1e13; }, 1e-22, 0.0);
        {
            std::ofstream f(d + "/ringnoise.csv", std::ios::app);
            f << "p1,0.5,d1,abc,0\n";
        }
        check("a non-numeric .noise field fails", fails(d));
        write_tables(d, [](double x) { return std::cos(x) * 1e13; }, 1e-22, 0.0);
        {
            std::ofstream f(d + "/ringnoise.csv", std::ios::app);
            f << "p1,0.5,d1\n";
        }
        check("a short .noise line fails", fails(d));
        write_tables(d, [](double x) { return std::cos(x) * 1e13; }, 1e-22, 0.0);
        {
            std::ofstream f(d + "/ringnoise.csv");
            f << "node,x,device,white,flicker\np1,0,d1,1e-22,0\n";
        }
        check("a wrong .noise header fails", fails(d));
        write_tables(d, [](double x) { return std::cos(x) * 1e13; }, 1e-22, 0.0, 4);
        check("an ISF of 4 kicks fails", fails(d));
        write_tables(d, [](double x) { return std::cos(x) * 1e13; }, 1e-22, 0.0);
        std::remove((d + "/noiseop.csv").c_str());
        check("missing noiseop.csv fails", fails(d));
        write_tables(d, [](double x) { return std::cos(x) * 1e13; }, 1e-22, 0.0);
        {
            std::ofstream f(d + "/ringnoise.csv", std::ios::app);
            f << "vt,0.123,d9,1e-22,0\n";
        }
        check("a node with other bias points fails", fails(d));
    }

    // 6. blumodel on the committed typical tables at N = 20 (the band their detector holds): without
    //    ringnoise.csv, or with a garbled line in it, it exits 1 before any lock and prints no jitter
    {
        std::string d = WORK + "/tt";
        std::system(("mkdir -p " + d + " && cp ../tests/cases/tables/tt/*.csv " + d).c_str());
        auto run = [&](const std::string& tag) {
            std::string out = WORK + "/" + tag + ".txt";
            int rc = std::system(("./blumodel --tables " + d + " --n 20 > " + out + " 2>&1").c_str());
            std::ifstream f(out);
            std::string all((std::istreambuf_iterator<char>(f)), std::istreambuf_iterator<char>());
            return std::make_pair(WEXITSTATUS(rc), all.find("jitter_ps") != std::string::npos);
        };
        std::remove((d + "/ringnoise.csv").c_str());
        auto r1 = run("missing");
        check("blumodel without ringnoise.csv exits 1 and prints no jitter", r1.first == 1 && !r1.second,
              fmt("exit %g", r1.first));
        std::system(("cp ../tests/cases/tables/tt/ringnoise.csv " + d + " && echo 'p1,0.000000,xring.npp1,1e-22' >> " +
                     d + "/ringnoise.csv").c_str());
        auto r2 = run("garbled");
        check("blumodel with a short ringnoise.csv line exits 1 and prints no jitter", r2.first == 1 && !r2.second,
              fmt("exit %g", r2.first));
    }

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
