/*
 * Diagnostic for ngspice runs that stop with "timestep too small" and a NaN
 * solution. Preloaded into ngspice, it wraps the eval function of every
 * compiled Verilog-A (OSDI 0.4) model that ngspice loads and writes to
 * $NAN_LOG (default nan.log):
 *
 *   - each wrapped model, with its eval address and node count;
 *   - the first 40 evaluations whose node voltages are all finite but whose
 *     residuals (resistive, reactive or limiting) are not: instance, model,
 *     node, time, flags and every node voltage of that instance;
 *   - the first three evaluations whose node voltages are already not finite;
 *   - with NAN_WATCH=text, every evaluation of the instances whose name holds
 *     that text between the times NAN_T0 and NAN_T1 (seconds), with the
 *     first four node voltages: one line per Newton iteration.
 *
 * It changes no result; the model's own eval runs unchanged.
 *
 *   make nanprobe
 *   NAN_LOG=$PWD/nan.log LD_PRELOAD=$PWD/build/osdi_nan_probe.so ngspice -b run.sp
 *
 * The structures below are the leading fields of the OSDI 0.4 descriptor, up
 * to eval; the probe checks that the eval it replaces is the library's eval_0.
 */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

typedef struct {
  char **names;
  double *vals;
  char **names_str;
  char **vals_str;
} SimParas;

typedef struct {
  SimParas paras;
  double abstime;
  double *prev_solve;
  double *prev_state;
  double *next_state;
  uint32_t flags;
} SimInfo;

typedef struct {
  uint32_t node_1, node_2;
} NodePair;

typedef struct {
  char *name;
  char *units;
  char *residual_units;
  uint32_t resist_residual_off, react_residual_off;
  uint32_t resist_limit_rhs_off, react_limit_rhs_off;
  bool is_flow;
} Node;

typedef uint32_t (*EvalFn)(void *handle, void *inst, void *model, SimInfo *info);

typedef struct {
  char *name;
  uint32_t num_nodes, num_terminals;
  Node *nodes;
  uint32_t num_jacobian_entries;
  void *jacobian_entries;
  uint32_t num_collapsible;
  NodePair *collapsible;
  uint32_t collapsed_offset;
  void *noise_sources;
  uint32_t num_noise_src;
  uint32_t num_params, num_instance_params, num_opvars;
  void *param_opvar;
  uint32_t node_mapping_offset, jacobian_ptr_resist_offset;
  uint32_t num_states, state_idx_off, bound_step_offset;
  uint32_t instance_size, model_size;
  void *access, *setup_model, *setup_instance;
  EvalFn eval;
} Descriptor;

/* ngspice passes a handle whose second field is the instance name */
typedef struct {
  uint32_t kind;
  char *name;
} Handle;

#define MAX_WRAPPED 8
static Descriptor *wrapped[MAX_WRAPPED];
static EvalFn original[MAX_WRAPPED];
static int n_wrapped;
static FILE *log_file;
static long n_bad_out, n_bad_in;
static const char *watch;
static double watch_t0 = 1e9, watch_t1 = -1e9;

static double node_voltage(const Descriptor *d, void *inst, const SimInfo *info, uint32_t i) {
  const uint32_t *map = (const uint32_t *)((char *)inst + d->node_mapping_offset);
  return info->prev_solve[map[i]];
}

static uint32_t wrap(int k, void *h, void *inst, void *model, SimInfo *info) {
  const Descriptor *d = wrapped[k];
  const char *name = ((Handle *)h)->name;
  bool inputs_finite = true;
  for (uint32_t i = 0; i < d->num_nodes; i++)
    if (!isfinite(node_voltage(d, inst, info, i))) {
      inputs_finite = false;
      break;
    }
  if (watch && info->abstime >= watch_t0 && info->abstime <= watch_t1 && strstr(name, watch)) {
    fprintf(log_file, "watch %s t=%.15g flags=%#x:", name, info->abstime, info->flags);
    for (uint32_t i = 0; i < d->num_nodes && i < 4; i++)
      fprintf(log_file, " %s=%.6g", d->nodes[i].name, node_voltage(d, inst, info, i));
    fprintf(log_file, "\n");
  }
  uint32_t ret = original[k](h, inst, model, info);
  if (!inputs_finite) {
    if (n_bad_in++ < 3) {
      fprintf(log_file, "input not finite: %s t=%.12g\n", name, info->abstime);
      fflush(log_file);
    }
    return ret;
  }
  const char *bad_node = NULL;
  for (uint32_t i = 0; i < d->num_nodes && !bad_node; i++) {
    uint32_t off[4] = {d->nodes[i].resist_residual_off, d->nodes[i].react_residual_off,
                       d->nodes[i].resist_limit_rhs_off, d->nodes[i].react_limit_rhs_off};
    for (int j = 0; j < 4; j++)
      if (off[j] != UINT32_MAX && !isfinite(*(double *)((char *)inst + off[j])))
        bad_node = d->nodes[i].name;
  }
  if (bad_node && n_bad_out++ < 40) {
    fprintf(log_file, "NaN out: %s (%s) node %s t=%.12g flags=%#x v:", name, d->name, bad_node,
            info->abstime, info->flags);
    for (uint32_t i = 0; i < d->num_nodes; i++)
      fprintf(log_file, " %s=%.6g", d->nodes[i].name, node_voltage(d, inst, info, i));
    fprintf(log_file, "\n");
    fflush(log_file);
  }
  return ret;
}

#define WRAPPER(k) \
  static uint32_t wrap##k(void *h, void *i, void *m, SimInfo *s) { return wrap(k, h, i, m, s); }
WRAPPER(0) WRAPPER(1) WRAPPER(2) WRAPPER(3) WRAPPER(4) WRAPPER(5) WRAPPER(6) WRAPPER(7)
static const EvalFn wrappers[MAX_WRAPPED] = {wrap0, wrap1, wrap2, wrap3, wrap4, wrap5, wrap6, wrap7};

static void open_log(void) {
  const char *path = getenv("NAN_LOG");
  log_file = fopen(path ? path : "nan.log", "w");
  if (!log_file) log_file = stderr;
  watch = getenv("NAN_WATCH");
  if (getenv("NAN_T0")) watch_t0 = atof(getenv("NAN_T0"));
  if (getenv("NAN_T1")) watch_t1 = atof(getenv("NAN_T1"));
}

void *dlopen(const char *file, int flags) {
  static void *(*real_dlopen)(const char *, int);
  if (!real_dlopen) real_dlopen = (void *(*)(const char *, int))dlsym(RTLD_NEXT, "dlopen");
  void *lib = real_dlopen(file, flags);
  if (!log_file) open_log();
  if (!lib || !file || !strstr(file, ".osdi")) return lib;
  char *descriptors = dlsym(lib, "OSDI_DESCRIPTORS");
  const uint32_t *count = dlsym(lib, "OSDI_NUM_DESCRIPTORS");
  const uint32_t *size = dlsym(lib, "OSDI_DESCRIPTOR_SIZE");
  const uint32_t *major = dlsym(lib, "OSDI_VERSION_MAJOR");
  const uint32_t *minor = dlsym(lib, "OSDI_VERSION_MINOR");
  void *eval_0 = dlsym(lib, "eval_0");
  if (!descriptors || !count || !size || !major || !minor || *major != 0 || *minor != 4) {
    fprintf(log_file, "not wrapped (no OSDI 0.4 descriptors): %s\n", file);
    return lib;
  }
  long page = sysconf(_SC_PAGESIZE);
  for (uint32_t i = 0; i < *count && n_wrapped < MAX_WRAPPED; i++) {
    Descriptor *d = (Descriptor *)(descriptors + (size_t)i * *size);
    if (i == 0 && (void *)d->eval != eval_0) {
      fprintf(log_file, "not wrapped (eval is not eval_0, layout differs): %s\n", file);
      return lib;
    }
    uintptr_t start = (uintptr_t)&d->eval & ~(uintptr_t)(page - 1);
    if (mprotect((void *)start, 2 * page, PROT_READ | PROT_WRITE) != 0) {
      fprintf(log_file, "not wrapped (descriptor not writable): %s\n", file);
      return lib;
    }
    fprintf(log_file, "wrapped %s: %s, eval %p, %u nodes\n", file, d->name, (void *)d->eval, d->num_nodes);
    wrapped[n_wrapped] = d;
    original[n_wrapped] = d->eval;
    d->eval = wrappers[n_wrapped];
    n_wrapped++;
  }
  fflush(log_file);
  return lib;
}
