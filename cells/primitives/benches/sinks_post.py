# ----------------------------------------------------------------------------
# sinks_post.py    figures of the sinks bench
# ----------------------------------------------------------------------------
from nmos_post import entry, main

if __name__ == "__main__":
    entry("sinks_post", lambda: main("sinks"))
