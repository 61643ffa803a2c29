#include "pool.hpp"

#include <fcntl.h>
#include <poll.h>
#include <signal.h>
#include <spawn.h>
#include <sys/resource.h>
#include <sys/signalfd.h>
#include <sys/syscall.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <csignal>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>

#include "logic.hpp"

extern char** environ;

namespace lexchar {

// JOBSERVER
Jobserver Jobserver::from_environment() {
  const char* flags = std::getenv("MAKEFLAGS");
  if (!flags) return Jobserver();
  const std::string text = flags;
  const std::string key = "--jobserver-auth=fifo:";
  const size_t found = text.rfind(key);
  if (found == std::string::npos) return Jobserver();
  const size_t start = found + key.size();
  const std::string path = text.substr(start, text.find_first_of(" \t", start) - start);
  try {
    return Jobserver(path);
  } catch (const CharError& error) {
    std::cerr << "lexadd-char: " << error.what() << "; running on one worker\n";
    return Jobserver();
  }
}

Jobserver::Jobserver(const std::string& fifo) {
  fd_ = open(fifo.c_str(), O_RDWR | O_NONBLOCK | O_CLOEXEC);
  if (fd_ < 0) throw CharError("cannot open the jobserver fifo " + fifo + ": " + std::strerror(errno));
}

Jobserver::Jobserver(Jobserver&& other) noexcept : fd_(other.fd_), tokens_(std::move(other.tokens_)) {
  other.fd_ = -1;
  other.tokens_.clear();
}

Jobserver::~Jobserver() {
  while (!tokens_.empty()) release();
  if (fd_ >= 0) close(fd_);
}

bool Jobserver::try_acquire() {
  if (fd_ < 0) return false;
  char token = 0;
  ssize_t count = 0;
  do {
    count = read(fd_, &token, 1);
  } while (count < 0 && errno == EINTR);
  if (count != 1) return false;
  tokens_.push_back(token);
  return true;
}

void Jobserver::release() {
  if (tokens_.empty()) return;
  const char token = tokens_.back();
  ssize_t count = 0;
  do {
    count = write(fd_, &token, 1);
  } while (count < 0 && errno == EINTR);
  tokens_.pop_back();
}

// LOG
void check_log(const std::string& log_path, const std::string& deck_path, const Deck& deck, int exit_status) {
  std::ifstream input(log_path);
  if (!input) throw CharError(deck_path + ": no log " + log_path);
  const std::regex marker(R"(^lexadd-char (\w+) (\d+) (start|done)\s*$)");
  const std::regex complaint(R"(\b(error|warning|aborted|too small|singular|failed)\b)", std::regex::icase);
  std::string unit = "the deck's set-up";
  bool complete = false;
  std::string line;
  auto name_unit = [&](const std::string& kind, size_t index) {
    std::string text = kind + " " + std::to_string(index);
    if (kind == deck.unit_kind && index < deck.units.size()) text += " (" + deck.units[index] + ")";
    return text;
  };
  while (std::getline(input, line)) {
    std::smatch match;
    if (std::regex_match(line, match, marker)) {
      unit = match[3] == "start" ? name_unit(match[1], std::stoul(match[2])) : "the lines after " + name_unit(match[1], std::stoul(match[2]));
      continue;
    }
    if (line == "lexadd-char deck complete") {
      complete = true;
      continue;
    }
    if (std::regex_search(line, complaint)) {
      throw CharError(deck_path + ": ngspice reported \"" + line + "\" in " + unit + ", see " + log_path);
    }
  }
  if (exit_status != 0) {
    throw CharError(deck_path + ": ngspice failed (status " + std::to_string(exit_status) + ") in " + unit + ", see " + log_path);
  }
  if (!complete) throw CharError(deck_path + ": ngspice stopped before the end of the deck, in " + unit + ", see " + log_path);
}

// WORKERS
namespace {

struct Running {
  pid_t pid = -1;
  int pidfd = -1;
  size_t deck = 0;
  size_t slot = 0;
};

std::string stem(const std::string& name) { return name.substr(0, name.rfind('.')); }

std::vector<std::string> child_environment() {
  std::vector<std::string> entries;
  for (char** entry = environ; *entry; ++entry) {
    if (std::strncmp(*entry, "OMP_NUM_THREADS=", 16) != 0) entries.emplace_back(*entry);
  }
  entries.emplace_back("OMP_NUM_THREADS=1");
  return entries;
}

// stdbuf keeps ngspice's stdout line-buffered, so that a complaint on stderr lands after the marker of its transient
pid_t spawn(const std::string& folder, const std::string& deck_name, const sigset_t& mask) {
  const std::string log = stem(deck_name) + ".log";
  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_addchdir_np(&actions, folder.c_str());
  posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
  posix_spawn_file_actions_addopen(&actions, 1, log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
  posix_spawn_file_actions_adddup2(&actions, 1, 2);

  std::vector<std::string> words = {"stdbuf", "-oL", "ngspice", "-b", deck_name};
  std::vector<char*> argv;
  for (std::string& word : words) argv.push_back(word.data());
  argv.push_back(nullptr);
  std::vector<std::string> environment = child_environment();
  std::vector<char*> envp;
  for (std::string& entry : environment) envp.push_back(entry.data());
  envp.push_back(nullptr);

  posix_spawnattr_t attributes;
  posix_spawnattr_init(&attributes);
  posix_spawnattr_setsigmask(&attributes, &mask);
  posix_spawnattr_setflags(&attributes, POSIX_SPAWN_SETSIGMASK);

  pid_t pid = -1;
  const int status = posix_spawnp(&pid, "stdbuf", &actions, &attributes, argv.data(), envp.data());
  posix_spawn_file_actions_destroy(&actions);
  posix_spawnattr_destroy(&attributes);
  if (status != 0) throw CharError(folder + "/" + deck_name + ": cannot start ngspice: " + std::strerror(status));
  return pid;
}

// Interrupts wait in a signalfd while decks run, so that a stopped job ends its ngspice processes and gives
// its borrowed job slots back before it dies of the signal
class Interrupts {
 public:
  Interrupts() {
    sigemptyset(&handled_);
    for (int signal_number : {SIGINT, SIGTERM, SIGHUP}) sigaddset(&handled_, signal_number);
    pthread_sigmask(SIG_BLOCK, &handled_, &previous_);
    fd_ = signalfd(-1, &handled_, SFD_CLOEXEC | SFD_NONBLOCK);
    if (fd_ < 0) {
      pthread_sigmask(SIG_SETMASK, &previous_, nullptr);
      throw CharError(std::string("signalfd: ") + std::strerror(errno));
    }
  }
  Interrupts(const Interrupts&) = delete;
  Interrupts& operator=(const Interrupts&) = delete;
  ~Interrupts() {
    close(fd_);
    pthread_sigmask(SIG_SETMASK, &previous_, nullptr);
  }

  int fd() const { return fd_; }
  const sigset_t& previous() const { return previous_; }

  // The signal that arrived, with its default action
  [[noreturn]] void die() {
    signalfd_siginfo information{};
    int signal_number = SIGTERM;
    if (read(fd_, &information, sizeof information) == static_cast<ssize_t>(sizeof information)) {
      signal_number = static_cast<int>(information.ssi_signo);
    }
    close(fd_);
    std::signal(signal_number, SIG_DFL);
    pthread_sigmask(SIG_SETMASK, &previous_, nullptr);
    raise(signal_number);
    sigset_t only;
    sigemptyset(&only);
    sigaddset(&only, signal_number);
    pthread_sigmask(SIG_UNBLOCK, &only, nullptr);
    _exit(128 + signal_number);
  }

 private:
  sigset_t handled_{}, previous_{};
  int fd_ = -1;
};

double cpu_of(const rusage& usage) {
  return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}  // namespace

std::vector<DeckRun> run_decks(const std::string& run_folder, const std::vector<Deck>& decks, Jobserver& jobserver) {
  std::vector<DeckRun> runs(decks.size());
  std::vector<Running> running;
  std::vector<bool> busy;
  size_t next = 0;
  Interrupts interrupts;

  auto worker_folder = [&](size_t slot) { return run_folder + "/worker" + std::to_string(slot); };
  auto launch = [&]() {
    size_t slot = 0;
    while (slot < busy.size() && busy[slot]) ++slot;
    if (slot == busy.size()) busy.push_back(false);
    const std::string folder = worker_folder(slot);
    std::filesystem::create_directories(folder);
    std::ofstream(folder + "/.spiceinit") << "set ng_nomodcheck\nset num_threads=1\n";
    std::ofstream deck_file(folder + "/" + decks[next].name);
    deck_file << decks[next].text;
    deck_file.close();
    if (!deck_file) throw CharError("cannot write " + folder + "/" + decks[next].name);
    Running item;
    item.deck = next;
    item.slot = slot;
    item.pid = spawn(folder, decks[next].name, interrupts.previous());
    item.pidfd = static_cast<int>(syscall(SYS_pidfd_open, item.pid, 0));
    if (item.pidfd < 0) {
      kill(item.pid, SIGKILL);
      waitpid(item.pid, nullptr, 0);
      throw CharError(folder + "/" + decks[next].name + ": cannot watch ngspice: " + std::strerror(errno));
    }
    busy[slot] = true;
    runs[next].folder = folder;
    running.push_back(item);
    ++next;
  };
  auto stop_all = [&]() {
    for (Running& item : running) {
      kill(item.pid, SIGKILL);
      waitpid(item.pid, nullptr, 0);
      close(item.pidfd);
    }
    running.clear();
    while (jobserver.held() > 0) jobserver.release();
  };

  try {
    while (next < decks.size() || !running.empty()) {
      while (next < decks.size() && running.size() < static_cast<size_t>(1 + jobserver.held())) launch();
      while (next < decks.size() && jobserver.try_acquire()) launch();

      std::vector<pollfd> watched;
      for (const Running& item : running) watched.push_back({item.pidfd, POLLIN, 0});
      watched.push_back({interrupts.fd(), POLLIN, 0});
      if (next < decks.size() && jobserver.present()) watched.push_back({jobserver.fd(), POLLIN, 0});
      if (poll(watched.data(), watched.size(), -1) < 0) {
        if (errno == EINTR) continue;
        throw CharError(std::string("poll: ") + std::strerror(errno));
      }
      if (watched[running.size()].revents & POLLIN) {
        stop_all();
        interrupts.die();
      }

      for (size_t i = 0; i < running.size();) {
        if (!(watched[i].revents & (POLLIN | POLLHUP | POLLERR))) {
          ++i;
          continue;
        }
        Running item = running[i];
        running.erase(running.begin() + static_cast<long>(i));
        watched.erase(watched.begin() + static_cast<long>(i));
        int status = 0;
        rusage usage{};
        if (wait4(item.pid, &status, 0, &usage) < 0) {
          close(item.pidfd);
          throw CharError(decks[item.deck].name + ": lost ngspice");
        }
        close(item.pidfd);
        busy[item.slot] = false;
        runs[item.deck].cpu_seconds = cpu_of(usage);
        const int exit_status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
        const std::string& folder = runs[item.deck].folder;
        check_log(folder + "/" + stem(decks[item.deck].name) + ".log", folder + "/" + decks[item.deck].name, decks[item.deck],
                  exit_status);
      }

      // Tokens that no waiting deck needs go back at once
      while (jobserver.held() > 0 && running.size() + (decks.size() - next) < static_cast<size_t>(1 + jobserver.held())) {
        jobserver.release();
      }
    }
  } catch (...) {
    stop_all();
    throw;
  }
  while (jobserver.held() > 0) jobserver.release();
  return runs;
}

}  // namespace lexchar
