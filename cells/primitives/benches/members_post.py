# ----------------------------------------------------------------------------
# members_post.py    figures of the members bench
# ----------------------------------------------------------------------------
from nmos_post import entry, main

if __name__ == "__main__":
    entry("members_post", lambda: main("members"))
