// Runs the ladder model on one input tone and writes VOUT at the end of every phase 2.

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>

#include "Vladder.h"
#include "verilated.h"

namespace {

struct Options {
    double fclk = 128e3;
    double freq = 1e3;
    double amp = 0.1;
    double vcm = 0.9;
    int range = 0;
    long cycles = 512;
    int substeps = 32;
    std::string out = "model.dat";
};

bool parse(int argc, char** argv, Options& options) {
    for (int i = 1; i < argc; ++i) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) return false;
        const char* value = argv[++i];
        char* end = nullptr;
        double number = std::strtod(value, &end);
        bool numeric = end && *end == '\0';
        if (key == "--out") options.out = value;
        else if (!numeric) return false;
        else if (key == "--fclk") options.fclk = number;
        else if (key == "--freq") options.freq = number;
        else if (key == "--amp") options.amp = number;
        else if (key == "--vcm") options.vcm = number;
        else if (key == "--range") options.range = static_cast<int>(number);
        else if (key == "--cycles") options.cycles = static_cast<long>(number);
        else if (key == "--substeps") options.substeps = static_cast<int>(number);
        else return false;
    }
    return options.fclk > 0 && options.freq >= 0 && options.cycles > 0 && options.substeps > 0
        && (options.range == 0 || options.range == 1);
}

}  // namespace

int main(int argc, char** argv) {
    Options options;
    if (!parse(argc, argv, options)) {
        std::fprintf(stderr, "usage: %s [--fclk HZ] [--freq HZ] [--amp V] [--vcm V] [--range 0|1] "
                     "[--cycles N] [--substeps N] [--out FILE]\n", argv[0]);
        return 2;
    }

    auto context = std::make_unique<VerilatedContext>();
    auto model = std::make_unique<Vladder>(context.get());
    std::FILE* out = std::fopen(options.out.c_str(), "w");
    if (!out) {
        std::perror(options.out.c_str());
        return 1;
    }
    std::fprintf(out, "time vout\n");

    // time in ps, the model's precision; phase 1 is clk high
    const double half_ps = 0.5e12 / options.fclk;
    const double two_pi = 2.0 * std::acos(-1.0);
    model->rst = 0;
    model->range_q = options.range;
    model->clk = 0;
    for (long cycle = 0; cycle < options.cycles; ++cycle) {
        for (int phase = 0; phase < 2; ++phase) {
            model->clk = phase == 0 ? 1 : 0;
            for (int sub = 0; sub < options.substeps; ++sub) {
                double t_ps = (2.0 * cycle + phase + static_cast<double>(sub) / options.substeps) * half_ps;
                context->time(static_cast<uint64_t>(std::llround(t_ps)));
                model->vin = options.vcm + options.amp * std::sin(two_pi * options.freq * t_ps * 1e-12);
                model->eval();
            }
        }

        // end of phase 2: VOUT as integrator 3 holds it
        double t_end = 2.0 * (cycle + 1) * half_ps * 1e-12;
        std::fprintf(out, "%.12e %.12e\n", t_end, model->vout);
    }

    std::fclose(out);
    model->final();
    return 0;
}
