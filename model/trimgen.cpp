// trimgen: the reset values of rtl/blu_trim.svh from the three corners' block tables. CNT_EXP is the count
// of divider rises in the search's 16-cycle window with the ring at N x f_ref, from the divider's measured
// first rise at typical; BAND_TYP is the band the logic's search picks at typical; TRIM_PW holds, for each
// offset of the chosen band from BAND_TYP, the pulse code that puts every corner and N with that offset at
// a -3 dB point of 15-25 MHz (nearest 20 MHz) with peaking <= 2 dB, found by running the model's loop.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "harness.h"
#include "loop.h"
#include "tables.h"

using namespace blu;

namespace {

const char* CORNERS[3] = {"tt", "ss", "ff"};
const double BW_LO = 15e6, BW_HI = 25e6, BW_AIM = 20e6, PEAK_MAX = 2.0;

struct Point {
    int corner, n, band, off;
    double bw[8], pk[8];
};

int cnt_exp(const Tables& tb, int n) {
    // rises at (first_edges - 1/2 + 2N j)/f + first_extra after the release (the first ring edge lands
    // half a period after it on average); the window is 16 reference cycles
    double f = n * tb.f_ref, win = 16 / tb.f_ref;
    int c = 0;
    for (int j = 0; j < 64; ++j)
        if ((tb.div_first_edges - 0.5 + 2.0 * n * j) / f + tb.div_first_extra < win) ++c;
    return c;
}

std::vector<std::pair<unsigned, unsigned>> cexp_regs(const int ce[5]) {
    std::vector<std::pair<unsigned, unsigned>> r;
    for (int i = 0; i < 5; ++i) r.push_back({A_CEXP16 + (unsigned)i, (unsigned)ce[i]});
    return r;
}

}  // namespace

int main(int argc, char** argv) {
    auto t_start = std::chrono::steady_clock::now();
    std::string dir, out;
    for (int i = 1; i < argc; ++i) {
        if (!std::strcmp(argv[i], "-o") && i + 1 < argc) out = argv[++i];
        else if (dir.empty()) dir = argv[i];
        else dir.clear(), i = argc;
    }
    if (dir.empty() || out.empty()) {
        std::fprintf(stderr, "usage: trimgen TABLES_DIR -o rtl/blu_trim.svh   (TABLES_DIR holds tt/ ss/ ff/)\n");
        return 2;
    }
    try {
        std::string tdir[3];
        for (int c = 0; c < 3; ++c) {
            tdir[c] = dir + "/" + CORNERS[c];
            load_tables(tdir[c]);
        }
        Tables tt = load_tables(tdir[0]);

        // expected counts (S1) at typical
        int ce[5];
        for (int i = 0; i < 5; ++i) ce[i] = cnt_exp(tt, 16 + i);
        auto base_regs = cexp_regs(ce);

        // bands the search picks: typical gives BAND_TYP
        std::vector<Point> pts;
        int btyp[5];
        for (int c = 0; c < 3; ++c)
            for (int n = 16; n <= 20; ++n) {
                Setup s;
                s.n = n;
                s.regs = base_regs;
                auto r = lock_from_reset(tdir[c], s, 12e-6, 0.3e-6);
                if (std::isinf(r->lock_s))
                    throw std::runtime_error(std::string("no lock at ") + CORNERS[c] + ", N = " + std::to_string(n));
                Point p{};
                p.corner = c;
                p.n = n;
                p.band = r->sim->band();
                if (c == 0) btyp[n - 16] = p.band;
                pts.push_back(p);
            }
        // bandwidth and peaking for every pulse code at every corner and N
        for (auto& p : pts) {
            p.off = std::max(-4, std::min(3, p.band - btyp[p.n - 16]));
            for (int pw = 0; pw < 8; ++pw) {
                Setup s;
                s.n = p.n;
                s.regs = base_regs;
                s.regs.push_back({A_POVR, 0x80u | (unsigned)pw});
                auto r = lock_from_reset(tdir[p.corner], s, 12e-6, 0.3e-6);
                if (std::isinf(r->lock_s) || r->sim->band() != (unsigned)p.band) {
                    p.bw[pw] = NAN;
                    p.pk[pw] = NAN;
                    continue;
                }
                BwResult b = bandwidth(r->sim->loop());
                p.bw[pw] = b.bw_hz > 0 ? b.bw_hz : NAN;
                p.pk[pw] = b.peak_db;
            }
            std::printf("# %s N=%d band %d offset %+d  bw_mhz/peak_db by pw:", CORNERS[p.corner], p.n, p.band, p.off);
            for (int pw = 0; pw < 8; ++pw) std::printf(" %.1f/%.2f", p.bw[pw] * 1e-6, p.pk[pw]);
            std::printf("\n");
        }
        // pick pw for each offset: every point in 15-25 MHz with peaking <= 2 dB, worst distance from 20 MHz
        // least; failing that, the least violation
        int trim[8];
        bool have[8] = {};
        for (int o = -4; o <= 3; ++o) {
            double best = INFINITY;
            int best_pw = -1;
            for (int pw = 0; pw < 8; ++pw) {
                double score = 0;
                bool any = false;
                for (auto& p : pts) {
                    if (p.off != o) continue;
                    any = true;
                    double bw = p.bw[pw], pk = p.pk[pw];
                    if (std::isnan(bw) || std::isnan(pk)) { score = INFINITY; break; }
                    double miss = std::max({0.0, BW_LO - bw, bw - BW_HI}) / 1e6 + std::max(0.0, pk - PEAK_MAX) * 5;
                    score = std::max(score, miss * 100 + std::fabs(bw - BW_AIM) / 1e6);
                }
                if (!any) break;
                if (score < best) { best = score; best_pw = pw; }
            }
            if (best_pw >= 0) {
                trim[o + 4] = best_pw;
                have[o + 4] = true;
            }
        }
        // offsets no corner reaches: the nearest offset's code toward zero
        for (int i = 0; i < 8; ++i) {
            if (have[i]) continue;
            int best = -1;
            for (int d = 1; d < 8 && best < 0; ++d) {
                int a = i + (i < 4 ? d : -d), b = i + (i < 4 ? -d : d);
                if (a >= 0 && a < 8 && have[a]) best = a;
                else if (b >= 0 && b < 8 && have[b]) best = b;
            }
            if (best < 0) throw std::runtime_error("no trim point at any offset");
            trim[i] = trim[best];
        }
        // check: every corner and N with the generated values in the logic's registers, no override
        std::vector<std::pair<unsigned, unsigned>> regs = base_regs;
        for (int k = 0; k < 4; ++k)
            regs.push_back({A_TRIM0 + (unsigned)k, (unsigned)(trim[2 * k] | (trim[2 * k + 1] << 4))});
        regs.push_back({A_BTYP0 + 0u, (unsigned)(btyp[0] | btyp[1] << 4)});
        regs.push_back({A_BTYP0 + 1u, (unsigned)(btyp[2] | btyp[3] << 4)});
        regs.push_back({A_BTYP0 + 2u, (unsigned)btyp[4]});
        int misses = 0;
        for (int c = 0; c < 3; ++c)
            for (int n = 16; n <= 20; ++n) {
                Setup s;
                s.n = n;
                s.regs = regs;
                auto r = lock_from_reset(tdir[c], s, 12e-6, 0.3e-6);
                double bw = NAN, pk = NAN;
                if (!std::isinf(r->lock_s)) {
                    BwResult b = bandwidth(r->sim->loop());
                    bw = b.bw_hz > 0 ? b.bw_hz : NAN;
                    pk = b.peak_db;
                }
                bool ok = bw >= BW_LO && bw <= BW_HI && pk <= PEAK_MAX;
                misses += !ok;
                std::printf("# check %s N=%d band %u pw %u: bw_mhz %.2f peaking_db %.2f %s\n", CORNERS[c], n,
                            r->sim->band(), r->sim->pw(), bw * 1e-6, pk, ok ? "ok" : "MISS");
            }
        // rtl/blu_trim.svh
        std::ofstream f(out);
        if (!f) throw std::runtime_error("cannot write " + out);
        f << "// Generated by model/trimgen from the block tables in " << tdir[0] << ", " << tdir[1] << ", " << tdir[2]
          << "; do not edit.\n";
        f << "// BAND_TYP: band the search picks at typical for N = 20..16; TRIM_PW: pw for band - band_typ(N) = "
             "+3..-4;\n// CNT_EXP: divider rises in the 16-cycle search window at N x f_ref for N = 20..16.\n";
        f << "localparam logic [19:0] BAND_TYP = {";
        for (int i = 4; i >= 0; --i) f << "4'd" << btyp[i] << (i ? ", " : "};\n");
        f << "localparam logic [23:0] TRIM_PW  = {";
        for (int i = 7; i >= 0; --i) f << "3'd" << trim[i] << (i ? ", " : "};\n");
        f << "localparam logic [39:0] CNT_EXP  = {";
        for (int i = 4; i >= 0; --i) f << "8'd" << ce[i] << (i ? ", " : "};\n");
        f.close();
        double rt = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count();
        std::printf("trim_misses = %d\nruntime_s = %.1f\n", misses, rt);
        return misses ? 1 : 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "trimgen: %s\n", e.what());
        return 1;
    }
}
