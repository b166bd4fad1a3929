#include "bti/bti.h"
#include "core/error.h"

#include <cmath>

#include "core/toml_file.h"

namespace haste {

namespace {

constexpr double boltzmann = 8.617333262e-5; // eV/K

struct Entry {
    const char *key;
    const char *unit;
    double BtiCoefficients::*field;
};

const Entry entries[] = {
    {"A", "V2/nm", &BtiCoefficients::a},
    {"Vth0", "V", &BtiCoefficients::vth0},
    {"tox", "nm", &BtiCoefficients::tox},
    {"E0", "V/nm", &BtiCoefficients::e0},
    {"Ea", "eV", &BtiCoefficients::ea},
    {"T0", "s/nm2", &BtiCoefficients::t0},
    {"xi1", "1", &BtiCoefficients::xi1},
    {"xi2", "1", &BtiCoefficients::xi2},
    {"te", "nm", &BtiCoefficients::te},
    {"Tclk", "s", &BtiCoefficients::tclk},
    {"lifetime", "year", &BtiCoefficients::lifetime},
};

BtiCoefficients read_set(const toml::table &root, const std::string &mechanism, const fs::path &file)
{
    const toml::table *set = root[mechanism].as_table();
    if (!set)
        throw InputError(file.string() + ": no [" + mechanism + "] table");

    BtiCoefficients coefficients;
    coefficients.mechanism = mechanism;
    for (auto &entry : entries) {
        std::string where = file.string() + ": " + mechanism + "." + entry.key;
        const toml::table *item = (*set)[entry.key].as_table();
        if (!item)
            throw InputError(where + " is missing or not a table of value, unit and source");
        auto value = (*item)["value"].value<double>();
        auto unit = (*item)["unit"].value<std::string>();
        auto source = (*item)["source"].value<std::string>();
        if (!value || !std::isfinite(*value))
            throw InputError(where + " has no numeric value");
        if (!unit || *unit != entry.unit)
            throw InputError(where + " must be given in " + entry.unit);
        if (!source || source->empty())
            throw InputError(where + " names no source");
        coefficients.*entry.field = *value;
    }
    for (auto &[key, node] : *set) {
        (void)node;
        bool known = false;
        for (auto &entry : entries)
            known = known || key.str() == entry.key;
        if (!known)
            throw InputError(file.string() + ": " + mechanism + "." + std::string(key.str()) + " is not a coefficient of the model");
    }

    // every coefficient divides or scales a root somewhere, so none may be zero or negative
    for (auto &entry : entries)
        if (!(coefficients.*entry.field > 0))
            throw InputError(file.string() + ": " + mechanism + "." + entry.key + " must be positive");
    return coefficients;
}

}

BtiModel read_bti_model(const fs::path &file)
{
    toml::table root = read_toml(file);

    BtiModel model;
    model.nbti = read_set(root, "nbti", file);
    model.pbti = read_set(root, "pbti", file);
    auto note = root["note"].value<std::string>();
    if (!note || note->empty())
        throw InputError(file.string() + ": the note on the origin of the coefficients is missing");
    model.note = *note;
    return model;
}

// julian year
double seconds_in_years(double years) { return years * 365.25 * 86400.0; }

bool extrapolated(double temp) { return temp < bti_coldest || temp > bti_hottest; }

double diffusion_rate(const BtiCoefficients &coefficients, double temp)
{
    double kelvin = temp + 273.15;
    if (!(kelvin > 0))
        throw InputError("temperature " + std::to_string(temp) + " C is below absolute zero");
    return std::exp(-coefficients.ea / (boltzmann * kelvin)) / coefficients.t0;
}

double kv(const BtiCoefficients &coefficients, double vstress, double temp)
{
    double overdrive = vstress - coefficients.vth0;
    // below threshold there is no inversion charge to trap
    if (overdrive <= 0)
        return 0;
    return coefficients.a * overdrive * std::exp(2 * overdrive / (coefficients.tox * coefficients.e0))
           * std::sqrt(diffusion_rate(coefficients, temp));
}

double stress_shift(const BtiCoefficients &coefficients, double vstress, double temp, double shift_t0, double t0, double t)
{
    if (!(t >= t0) || !(shift_t0 >= 0))
        throw InputError("stress needs t >= t0 and a shift at t0 of at least zero");
    double root = kv(coefficients, vstress, temp) * std::sqrt(t - t0) + std::pow(shift_t0, 1 / (2 * bti_n));
    return std::pow(root, 2 * bti_n);
}

double recovery_shift(const BtiCoefficients &coefficients, double temp, double shift_t0, double t0, double t)
{
    if (!(t >= t0) || !(t > 0) || !(shift_t0 >= 0))
        throw InputError("recovery needs t >= t0, t > 0 and a shift at t0 of at least zero");
    double rate = diffusion_rate(coefficients, temp);
    double recovered = (2 * coefficients.xi1 * coefficients.te + std::sqrt(coefficients.xi2 * rate * (t - t0)))
                       / (2 * coefficients.tox + std::sqrt(rate * t));
    return shift_t0 * (1 - recovered);
}

double envelope_shift(const BtiCoefficients &coefficients, double vstress, double temp, double alpha, double t)
{
    if (!(alpha >= 0 && alpha <= 1))
        throw InputError("stress probability " + std::to_string(alpha) + " is outside 0 to 1");
    if (!(t > 0))
        throw InputError("the envelope needs a time above zero");
    if (alpha == 0)
        return 0;

    double rate = diffusion_rate(coefficients, temp);
    double beta = 1
                  - (2 * coefficients.xi1 * coefficients.te + std::sqrt(coefficients.xi2 * rate * (1 - alpha) * coefficients.tclk))
                        / (2 * coefficients.tox + std::sqrt(rate * t));
    if (!(beta > 0 && beta < 1))
        throw InputError(coefficients.mechanism + " envelope has beta = " + std::to_string(beta) + ", outside 0 to 1");

    double k = kv(coefficients, vstress, temp);
    return std::pow(k * k * alpha * coefficients.tclk, bti_n) / std::pow(1 - std::pow(beta, 1 / (2 * bti_n)), 2 * bti_n);
}

}
