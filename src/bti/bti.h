#pragma once

#include <string>

#include "core/config.h"

namespace haste {

// time exponent of the reaction-diffusion model
constexpr double bti_n = 1.0 / 6.0;

// stated range of the model in C
constexpr double bti_coldest = -40.0;
constexpr double bti_hottest = 125.0;

struct BtiCoefficients {
    std::string mechanism;
    double a = 0;          // V2/nm
    double vth0 = 0;       // V
    double tox = 0;        // nm
    double e0 = 0;         // V/nm
    double ea = 0;         // eV
    double t0 = 0;         // s/nm2
    double xi1 = 0;
    double xi2 = 0;
    double te = 0;         // nm
    double tclk = 0;       // s
    double lifetime = 0;   // years
};

struct BtiModel {
    BtiCoefficients nbti;
    BtiCoefficients pbti;
    std::string note;

    const BtiCoefficients &for_device(bool pmos) const { return pmos ? nbti : pbti; }
};

BtiModel read_bti_model(const fs::path &file);

double seconds_in_years(double years);
bool extrapolated(double temp);

// C in nm2/s, temperature in C
double diffusion_rate(const BtiCoefficients &coefficients, double temp);
double kv(const BtiCoefficients &coefficients, double vstress, double temp);

// equation (1): shift at t after stress from t0, starting from the shift at t0; times in seconds
double stress_shift(const BtiCoefficients &coefficients, double vstress, double temp, double shift_t0, double t0, double t);
// equation (2): shift at t after recovery from t0
double recovery_shift(const BtiCoefficients &coefficients, double temp, double shift_t0, double t0, double t);
// equation (3): envelope at t under stress with probability alpha
double envelope_shift(const BtiCoefficients &coefficients, double vstress, double temp, double alpha, double t);

}
