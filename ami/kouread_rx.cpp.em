// @(model_name): DQ receiver CTLE, IBIS-AMI Init-only model

#include <cmath>
#include <cstdlib>
#include <string>

namespace {

constexpr double pi = 3.14159265358979323846;

// Model-specific parameters in zero, pole 1, pole 2 order, in GHz
const char *const parameter_names[] = {@(", ".join('"%s"' % name for name in ami_params["model"]))};
constexpr int parameter_count = sizeof(parameter_names) / sizeof(parameter_names[0]);
static_assert(parameter_count == 3, "the CTLE takes exactly one zero and two poles");

struct Model {
    double zero_ghz = 0.0;
    double pole1_ghz = 0.0;
    double pole2_ghz = 0.0;
    std::string parameters_out;
    std::string message;
};

// A failed AMI_Init leaves no handle to hold its message, so it goes here
thread_local std::string failure;

bool is_space(char c) {
    return c == ' ' || c == '\t' || c == '\n' || c == '\r';
}

// Find "(name value)" and read value as a number
bool read_parameter(const std::string &text, const std::string &name, double &value, std::string &error) {
    const std::string key = "(" + name;
    std::size_t at = 0;
    while ((at = text.find(key, at)) != std::string::npos) {
        std::size_t start = at + key.size();
        if (start < text.size() && is_space(text[start])) {
            while (start < text.size() && is_space(text[start]))
                ++start;
            const char *first = text.c_str() + start;
            char *end = nullptr;
            value = std::strtod(first, &end);
            const char *stop = end;
            while (*stop && is_space(*stop))
                ++stop;
            if (end == first || *stop != ')') {
                error = "parameter " + name + " has no number for a value";
                return false;
            }
            if (!std::isfinite(value) || value <= 0.0) {
                error = "parameter " + name + " must be a positive frequency in GHz";
                return false;
            }
            return true;
        }
        at = start;
    }
    error = "parameter " + name + " is missing from AMI_parameters_in";
    return false;
}

// Run one row through a biquad in transposed direct form II
void filter_row(double *row, long size, const double b[3], const double a[3]) {
    double state1 = 0.0, state2 = 0.0;
    for (long k = 0; k < size; ++k) {
        const double input = row[k];
        const double output = b[0] * input + state1;
        state1 = b[1] * input - a[1] * output + state2;
        state2 = b[2] * input - a[2] * output;
        row[k] = output;
    }
}

}  // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double /* bit_time */,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg) {
    *AMI_memory_handle = nullptr;
    *AMI_parameters_out = nullptr;

    // Check the call
    failure.clear();
    if (!impulse_matrix || row_size < 1 || aggressors < 0 || !(sample_interval > 0.0))
        failure = "@(model_name): AMI_Init needs an impulse matrix, a row size above 0 and a positive sample interval";
    if (failure.empty() && !AMI_parameters_in)
        failure = "@(model_name): AMI_Init got no parameter string";

    // Read the parameters
    double values[parameter_count];
    std::string error;
    const std::string text = AMI_parameters_in ? AMI_parameters_in : "";
    for (int index = 0; failure.empty() && index < parameter_count; ++index)
        if (!read_parameter(text, parameter_names[index], values[index], error))
            failure = "@(model_name): " + error;
    if (!failure.empty()) {
        *msg = &failure[0];
        return 0;
    }

    Model *model = new Model;
    model->zero_ghz = values[0];
    model->pole1_ghz = values[1];
    model->pole2_ghz = values[2];

    // Discretise H(s) = (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) by the bilinear transform. The poles
    // sit far below the sample rate (below 100 GHz against 2 THz at 0.5 ps), so no prewarping is done.
    const double two_pi = 2.0 * pi;
    const double wz = two_pi * 1e9 * model->zero_ghz;
    const double wp1 = two_pi * 1e9 * model->pole1_ghz;
    const double wp2 = two_pi * 1e9 * model->pole2_ghz;
    const double k = 2.0 / sample_interval;
    const double n1 = 1.0 / wz;
    const double d2 = 1.0 / (wp1 * wp2);
    const double d1 = 1.0 / wp1 + 1.0 / wp2;
    const double a0 = d2 * k * k + d1 * k + 1.0;
    const double b[3] = {(n1 * k + 1.0) / a0, 2.0 / a0, (1.0 - n1 * k) / a0};
    const double a[3] = {1.0, (2.0 - 2.0 * d2 * k * k) / a0, (d2 * k * k - d1 * k + 1.0) / a0};

    // Filter the through row and every aggressor row in place
    for (long row = 0; row <= aggressors; ++row)
        filter_row(impulse_matrix + row * row_size, row_size, b, a);

    model->parameters_out = "(@(model_name))";
    model->message = "@(model_name): CTLE zero " + std::to_string(model->zero_ghz) + " GHz, poles " +
                     std::to_string(model->pole1_ghz) + " and " + std::to_string(model->pole2_ghz) + " GHz";
    *AMI_parameters_out = &model->parameters_out[0];
    *msg = &model->message[0];
    *AMI_memory_handle = model;
    return 1;
}

long AMI_Close(void *AMI_memory) {
    delete static_cast<Model *>(AMI_memory);
    return 1;
}

}  // extern "C"
