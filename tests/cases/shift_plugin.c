/* A test law with no physical meaning, made to exercise the shift plug-in interface only. */

#include "scenario/shift_plugin.h"

#include <math.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

static const char formula[] = "dV = k * sum(duty * hours) / 1000 h";
static const char note[] = "a test law for the interface only, not a model of ageing";

/* The host keeps calls apart, so one buffer serves every call. */
static char law_text[512];

static const char* parameter(const struct ebbage_shift_request* request, const char* name)
{
    size_t i;
    for (i = 0; i < request->parameter_count; ++i) {
        if (strcmp(request->parameters[i].name, name) == 0) {
            return request->parameters[i].value;
        }
    }
    return NULL;
}

static double number(const char* text)
{
    char* end = NULL;
    double value;
    if (text == NULL || *text == '\0') {
        return NAN;
    }
    value = strtod(text, &end);
    if (*end != '\0' || !isfinite(value)) {
        return NAN;
    }
    return value;
}

static int near(double value, double target)
{
    const double difference = value - target;
    return difference < 1e-9 && difference > -1e-9;
}

/* The parameter expect reads "CELL DEVICE W L", with W and L in um. */
static int as_expected(const struct ebbage_shift_request* request, const char* expect)
{
    char cell[128];
    char device[128];
    char rest[2];
    double w = 0.0;
    double l = 0.0;
    if (sscanf(expect, "%127s %127s %lf %lf %1s", cell, device, &w, &l, rest) != 4) {
        return 0;
    }
    return strcmp(request->cell, cell) == 0 && strcmp(request->device, device) == 0 && near(request->w_um, w) &&
           near(request->l_um, l);
}

/* Besides the required k in volts, the optional k_pmos replaces k for PMOS devices and the
   optional expect names the device that the host must pass, so that a test sees every field.
   A failure returns NaN with its reason in the law text. */
double ebbage_shift(const struct ebbage_shift_request* request, const char** law)
{
    const char* k_pmos_text;
    const char* expect;
    double k;
    double k_pmos;
    double duty_hours = 0.0;
    size_t i;

    *law = law_text;
    if (request->abi != EBBAGE_SHIFT_ABI) {
        snprintf(law_text, sizeof law_text, "%s; the host passes abi %d where %d is due", formula, request->abi,
                 EBBAGE_SHIFT_ABI);
        return NAN;
    }

    k = number(parameter(request, "k"));
    if (isnan(k)) {
        snprintf(law_text, sizeof law_text, "%s; k is missing or not a number", formula);
        return NAN;
    }
    k_pmos_text = parameter(request, "k_pmos");
    k_pmos = k_pmos_text ? number(k_pmos_text) : k;
    if (isnan(k_pmos)) {
        snprintf(law_text, sizeof law_text, "%s; k_pmos is not a number", formula);
        return NAN;
    }
    expect = parameter(request, "expect");
    if (expect && !as_expected(request, expect)) {
        snprintf(law_text, sizeof law_text, "%s; the host passed %s %s, W %g um, L %g um, where expect is \"%s\"",
                 formula, request->cell, request->device, request->w_um, request->l_um, expect);
        return NAN;
    }

    snprintf(law_text, sizeof law_text, "%s, k = %g V, k_pmos = %g V; %s", formula, k, k_pmos, note);
    for (i = 0; i < request->phase_count; ++i) {
        duty_hours += request->phases[i].duty * request->phases[i].hours;
    }
    return (request->polarity == EBBAGE_PMOS ? k_pmos : k) * duty_hours / 1000.0;
}
