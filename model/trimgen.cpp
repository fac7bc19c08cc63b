// trimgen: the reset values of rtl/blu_trim.svh from the block tables of every folder of TABLES_DIR that
// holds a blocks.csv (one a corner; tt is typical and required). CNT_EXP is the count of divider rises in
// the search's 16-cycle window with the ring at N x f_ref, from the divider's measured first rise at typical;
// BAND_TYP is the band the logic's search picks at typical; TRIM_PW holds, for each offset of the chosen band
// from BAND_TYP, the pulse code that puts every folder and N with that offset at a -3 dB point of 15-25 MHz
// (nearest 20 MHz) with peaking <= 2 dB, found by running the model's loop.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "harness.h"
#include "loop.h"
#include "tables.h"

using namespace blu;

namespace {

const double BW_LO = 15e6, BW_HI = 25e6, BW_AIM = 20e6, PEAK_MAX = 2.0;

// band offsets from BAND_TYP that TRIM_PW covers, two a trim register
const int OFF_MIN = -4, OFF_MAX = 5, N_OFF = OFF_MAX - OFF_MIN + 1;
static_assert(N_OFF % 2 == 0, "two offsets a trim register");

struct Point {
    int corner, n, band, off;
    double bw[8], pk[8];
};

// address of the k-th trim register (offsets OFF_MIN + 2k and the next)
unsigned trim_reg(int k) {
    if (k < 4) return A_TRIM0 + (unsigned)k;
    if (k == 4) return A_TRIM4;
    throw std::runtime_error("no trim register " + std::to_string(k));
}

// the folders of dir that hold a blocks.csv, sorted by name
std::vector<std::string> corner_dirs(const std::string& dir) {
    namespace fs = std::filesystem;
    if (!fs::is_directory(dir)) throw std::runtime_error(dir + ": not a folder");
    std::vector<std::string> names;
    for (const auto& e : fs::directory_iterator(dir))
        if (e.is_directory() && fs::exists(e.path() / "blocks.csv")) names.push_back(e.path().filename().string());
    std::sort(names.begin(), names.end());
    if (std::find(names.begin(), names.end(), "tt") == names.end())
        throw std::runtime_error(dir + ": no folder tt with a blocks.csv (typical gives BAND_TYP and CNT_EXP)");
    return names;
}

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
        std::fprintf(stderr, "usage: trimgen TABLES_DIR -o rtl/blu_trim.svh   (TABLES_DIR holds tt/ and other corners)\n");
        return 2;
    }
    try {
        std::vector<std::string> name = corner_dirs(dir), tdir;
        const int nc = (int)name.size();
        for (const auto& c : name) {
            tdir.push_back(dir + "/" + c);
            load_tables(tdir.back());
        }
        const int ctyp = (int)(std::find(name.begin(), name.end(), "tt") - name.begin());
        Tables tt = load_tables(tdir[ctyp]);

        // expected counts (S1) at typical
        int ce[5];
        for (int i = 0; i < 5; ++i) ce[i] = cnt_exp(tt, 16 + i);
        auto base_regs = cexp_regs(ce);

        // bands the search picks: typical gives BAND_TYP
        std::vector<Point> pts;
        int btyp[5];
        for (int c = 0; c < nc; ++c)
            for (int n = 16; n <= 20; ++n) {
                Setup s;
                s.n = n;
                s.regs = base_regs;
                auto r = lock_from_reset(tdir[c], s, 12e-6, 0.3e-6);
                if (std::isinf(r->lock_s))
                    throw std::runtime_error("no lock at " + name[c] + ", N = " + std::to_string(n));
                Point p{};
                p.corner = c;
                p.n = n;
                p.band = r->sim->band();
                if (c == ctyp) btyp[n - 16] = p.band;
                pts.push_back(p);
            }
        // bandwidth and peaking for every pulse code at every corner and N
        for (auto& p : pts) {
            p.off = std::max(OFF_MIN, std::min(OFF_MAX, p.band - btyp[p.n - 16]));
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
            std::printf("# %s N=%d band %d offset %+d (table %+d)  bw_mhz/peak_db by pw:", name[p.corner].c_str(), p.n,
                        p.band, p.band - btyp[p.n - 16], p.off);
            for (int pw = 0; pw < 8; ++pw) std::printf(" %.1f/%.2f", p.bw[pw] * 1e-6, p.pk[pw]);
            std::printf("\n");
        }
        // pick pw for each offset: every point in 15-25 MHz with peaking <= 2 dB, worst distance from 20 MHz
        // least; failing that, the least violation
        int trim[N_OFF];
        bool have[N_OFF] = {};
        for (int o = OFF_MIN; o <= OFF_MAX; ++o) {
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
                trim[o - OFF_MIN] = best_pw;
                have[o - OFF_MIN] = true;
            }
        }
        // offsets no corner reaches: the nearest offset's code toward zero
        for (int i = 0; i < N_OFF; ++i) {
            if (have[i]) continue;
            int best = -1;
            bool neg = i + OFF_MIN < 0;
            for (int d = 1; d < N_OFF && best < 0; ++d) {
                int a = i + (neg ? d : -d), b = i + (neg ? -d : d);
                if (a >= 0 && a < N_OFF && have[a]) best = a;
                else if (b >= 0 && b < N_OFF && have[b]) best = b;
            }
            if (best < 0) throw std::runtime_error("no trim point at any offset");
            trim[i] = trim[best];
        }
        // check: every corner and N with the generated values in the logic's registers, no override
        std::vector<std::pair<unsigned, unsigned>> regs = base_regs;
        for (int k = 0; k < N_OFF / 2; ++k)
            regs.push_back({trim_reg(k), (unsigned)(trim[2 * k] | (trim[2 * k + 1] << 4))});
        regs.push_back({A_BTYP0 + 0u, (unsigned)(btyp[0] | btyp[1] << 4)});
        regs.push_back({A_BTYP0 + 1u, (unsigned)(btyp[2] | btyp[3] << 4)});
        regs.push_back({A_BTYP0 + 2u, (unsigned)btyp[4]});
        int misses = 0;
        for (int c = 0; c < nc; ++c)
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
                std::printf("# check %s N=%d band %u pw %u: bw_mhz %.2f peaking_db %.2f %s\n", name[c].c_str(), n,
                            r->sim->band(), r->sim->pw(), bw * 1e-6, pk, ok ? "ok" : "MISS");
            }
        // rtl/blu_trim.svh
        std::ofstream f(out);
        if (!f) throw std::runtime_error("cannot write " + out);
        f << "// Generated by model/trimgen from the block tables in " << dir << " (";
        for (int c = 0; c < nc; ++c) f << name[c] << (c + 1 < nc ? ", " : "); do not edit.\n");
        f << "// BAND_TYP: band the search picks at typical for N = 20..16; TRIM_PW: pw for band - band_typ(N) = "
          << std::showpos << OFF_MAX << ".." << OFF_MIN << std::noshowpos
          << ";\n// CNT_EXP: divider rises in the 16-cycle search window at N x f_ref for N = 20..16.\n";
        f << "localparam logic [19:0] BAND_TYP = {";
        for (int i = 4; i >= 0; --i) f << "4'd" << btyp[i] << (i ? ", " : "};\n");
        f << "localparam logic [" << 3 * N_OFF - 1 << ":0] TRIM_PW  = {";
        for (int i = N_OFF - 1; i >= 0; --i) f << "3'd" << trim[i] << (i ? ", " : "};\n");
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
